import dataclasses
import hashlib
import json
import math
import multiprocessing
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import decks, files, netlist, ngspice

BUILD = Path("build")


class SimulationError(Exception):
    pass


class MeasureFailed(SimulationError):
    pass


class TimestepTooSmall(SimulationError):
    pass


class OperatingPointOff(SimulationError):
    pass


class NgspiceError(SimulationError):
    def __init__(self, problems):
        super().__init__("; ".join(problem.text for problem in problems))
        self.problems = problems


class BadEntry(Exception):
    pass


@dataclass
class Job:
    """One measurement: a deck for each input edge, with the setup, first hold time, how often the window may
    double and the step halve, and the model parameters that ngspice may ignore."""
    label: str
    setup: decks.Setup
    hold_ps: float
    doublings: int
    halvings: int
    ignored: tuple


@dataclass
class Outcome:
    """The measures of both decks of a job; digests holds the SHA-256 of each deck in EDGES order."""
    label: str
    values: dict
    digests: tuple
    hold_ps: float
    cached: bool
    seconds: float
    warnings: list = field(default_factory=list)
    bad_entries: int = 0
    cached_decks: int = 0
    fresh_seconds: float = 0.0  # ngspice seconds of the decks run now

    @property
    def decks(self):
        return len(self.digests)


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


# CACHE

ENTRY_KEYS = {"deck_sha256", "entry_sha256", "label", "seconds", "values", "warnings"}


def canonical(data):
    """JSON with sorted keys; Python writes the shortest float that reads back to the same number."""
    return json.dumps(data, sort_keys=True, separators=(",", ":"), allow_nan=False)


def cache_path(key):
    return BUILD / "cache" / key[:2] / f"{key}.json"


def cache_entry(key, label, values, warnings, seconds):
    body = {"deck_sha256": key, "label": label, "seconds": seconds, "values": values, "warnings": warnings}
    return {**body, "entry_sha256": digest(canonical(body))}


def cache_read(key, expected, ignored):
    """The entry of a deck, None when there is none; raises BadEntry, naming the file, for one that fails a check."""
    path = cache_path(key)
    if not path.is_file():
        return None
    try:
        return check_entry(path.read_bytes(), key, expected, ignored)
    except BadEntry as error:
        raise BadEntry(f"{path}: {error}") from None


def check_entry(data, key, expected, ignored):
    try:
        entry = json.loads(data)
    except ValueError as error:
        raise BadEntry(f"not valid JSON ({error})") from None
    if not isinstance(entry, dict):
        raise BadEntry("not a JSON object")
    if set(entry) != ENTRY_KEYS:
        missing, extra = sorted(ENTRY_KEYS - set(entry)), sorted(set(entry) - ENTRY_KEYS)
        raise BadEntry(f"keys differ (missing {', '.join(missing) or 'none'}, extra {', '.join(extra) or 'none'})")
    if entry["deck_sha256"] != key:
        raise BadEntry(f"deck digest {str(entry['deck_sha256'])[:16]}... is not the file's key")

    values = entry["values"]
    if not isinstance(values, dict):
        raise BadEntry("values are not an object")
    missing, extra = [name for name in expected if name not in values], sorted(set(values) - set(expected))
    if missing or extra:
        raise BadEntry(f"measures differ from the deck's (missing {', '.join(missing) or 'none'}, "
                       f"extra {', '.join(extra) or 'none'})")
    for name, value in values.items():
        if not _finite(value):
            raise BadEntry(f"value {name} is {value!r}, not a finite number")
    if not _finite(entry["seconds"]) or entry["seconds"] < 0:
        raise BadEntry(f"seconds is {entry['seconds']!r}")
    if not isinstance(entry["label"], str):
        raise BadEntry("label is not a string")
    warnings = entry["warnings"]
    if not isinstance(warnings, list) or not all(isinstance(text, str) for text in warnings):
        raise BadEntry("warnings are not a list of strings")

    body = {name: value for name, value in entry.items() if name != "entry_sha256"}
    if entry["entry_sha256"] != digest(canonical(body)):
        raise BadEntry("entry digest does not match its contents")

    # a run that relied on the ignore list is checked against today's list, which is not part of the deck
    allowed = {name.lower() for name in ignored}
    for text in warnings:
        match = ngspice.UNRECOGNIZED.search(text)
        if match and match.group(1).lower() not in allowed:
            raise BadEntry(f"ngspice ignored model parameter {match.group(1)}, which is no longer allowed")
    return entry


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def cache_write(key, entry):
    files.write_atomic(cache_path(key), canonical(entry))


# NGSPICE

def run_ngspice(text, folder, osdi, expected, ignored):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit(osdi))
    (folder / "deck.sp").write_text(text)
    start = time.perf_counter()
    with open(folder / "deck.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.perf_counter() - start
    output = ngspice.read_log((folder / "deck.log").read_text(errors="replace"), expected, ignored)
    if output.timestep:
        raise TimestepTooSmall("; ".join(problem.text for problem in output.problems))
    if output.problems:
        raise NgspiceError(output.problems)
    if process.returncode != 0 and not output.missing:
        raise SimulationError(f"ngspice exited with {process.returncode}")
    if output.missing:
        raise MeasureFailed(f"measure failed: {', '.join(output.missing)}")
    return output.values, output.warnings, seconds


# ngspice's direct Newton iteration can stop far off the rails and take that point as converged: NAND2xp33_R at
# tt with +150 mV on MM1 and both inputs high put its internal nodes at -3e17 V, and the transient then failed or
# crawled. A node of a sound operating point lies within a few mV of the rails.
RAIL_MARGIN = 0.5  # of vdd, beyond either rail


def check_operating_point(text, folder, setup, ignored):
    """Run the operating point of a transient deck, and refuse it where a node lies more than RAIL_MARGIN times
    vdd beyond a rail."""
    deck = decks.operating_point(text)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit(setup.osdi))
    (folder / "deck.sp").write_text(deck)
    with open(folder / "deck.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "deck.log").read_text(errors="replace")
    output = ngspice.read_log(text, [], ignored)
    if output.problems:
        raise NgspiceError(output.problems)
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on the operating point")
    node, value = farthest_off_rails(ngspice.read_operating_point(text, folder / "deck.log"), setup.corner["vdd"])
    if value is not None:
        raise OperatingPointOff(f"operating point off the rails, {node} at {value:.4g} V")


def farthest_off_rails(voltages, vdd):
    """The node farthest beyond the band of RAIL_MARGIN times vdd around the rails, or (None, None). A shifted
    gate sits at its net plus the shift by construction, beyond the band for a large shift, so it is not
    judged."""
    low, high = -RAIL_MARGIN * vdd, (1.0 + RAIL_MARGIN) * vdd
    worst, excess = (None, None), 0.0
    for node, value in voltages.items():
        if netlist.SHIFT_NODE in node:
            continue
        beyond = max(low - value, value - high)
        if beyond > excess:
            worst, excess = (node, value), beyond
    return worst


def expected_measures(setup, input_edge):
    output = decks.output_edge(setup, input_edge)
    names = [f"delay_{output}", f"transition_{output}", f"settle_{output}", f"final_{output}",
             f"charge_{input_edge}", f"charge_{input_edge}_transition", f"charge_{input_edge}_threshold"]
    return names + decks.shift_measures(setup)


def settled(setup, values, input_edge):
    """The output must reach its rail within the window, else the window was short."""
    vdd = setup.corner["vdd"]
    output = decks.output_edge(setup, input_edge)
    rail = vdd if output == "rise" else 0.0
    return abs(values[f"final_{output}"] - rail) <= setup.settle_pct / 100.0 * vdd


def merge(label, parts):
    """One job's values from its decks; a drawn shift that both decks read back must agree."""
    values = {}
    for part in parts:
        for name, value in part.items():
            if name in values and values[name] != value:
                raise SimulationError(f"{label}: the decks read back {name} as {values[name]!r} and {value!r}")
            values[name] = value
    return values


# WORKERS

_worker_folder = None


def _start_worker(queue, parent):
    global _worker_folder
    _worker_folder = BUILD / "runs" / f"p{parent}" / f"worker{queue.get()}"


def run_job(job):
    """Run one measurement, halving the step when ngspice's timestep control gives up. A deck whose operating
    point lies off the rails runs again with the operating point found by gmin stepping alone."""
    refused = []
    setup = job.setup
    try:
        return _run_halvings(job, setup, refused)
    except OperatingPointOff as error:
        first = str(error)
    try:
        return _run_halvings(job, dataclasses.replace(setup, gmin_stepping=True), refused)
    except OperatingPointOff as error:
        raise SimulationError(f"{job.label}: {first}, and with gmin stepping {error}") from None


def _run_halvings(job, setup, refused):
    for halving in range(job.halvings + 1):
        try:
            return _run_windows(job, setup, refused)
        except TimestepTooSmall as error:
            if halving == job.halvings:
                raise SimulationError(f"{job.label}: {error} after {job.halvings} step halvings") from None
            setup = dataclasses.replace(setup, step_ps=setup.step_ps / 2)


def _run_windows(job, setup, refused):
    folder = _worker_folder or BUILD / "runs" / f"p{os.getpid()}" / "worker0"
    hold = job.hold_ps
    reasons = []
    for attempt in range(job.doublings + 1):
        parts, digests, warnings, seconds, fresh, from_cache, short = [], [], [], 0.0, 0.0, 0, None
        for edge in decks.EDGES:
            text = decks.transient(setup, hold, edge)
            key = digest(text)
            expected = expected_measures(setup, edge)
            digests.append(key)
            try:
                entry = cache_read(key, expected, job.ignored)
            except BadEntry as error:
                sys.stderr.write(f"{job.label}: bad cache entry {error}; running the deck again\n")
                sys.stderr.flush()
                refused.append(key)
                entry = None
            if entry is not None:
                parts.append(entry["values"])
                warnings += entry["warnings"]
                seconds += entry["seconds"]
                from_cache += 1
                continue
            _operating_point(job, text, folder / "operating_point", setup, key)
            try:
                values, found, elapsed = run_ngspice(text, folder, setup.osdi, expected, job.ignored)
                if not settled(setup, values, edge):
                    raise MeasureFailed("output not settled at the end of the window")
            except MeasureFailed as error:
                short = f"hold {hold:g} ps, input {edge}: {error}"
                _keep(folder, key)
                break
            except TimestepTooSmall:
                _keep(folder, key)
                raise
            except NgspiceError as error:
                kept = _keep(folder, key)
                raise SimulationError(f"{job.label}: ngspice error in {kept}/deck.sp: "
                                      f"{ngspice.describe(error.problems, kept / 'deck.sp')}") from None
            except SimulationError as error:
                kept = _keep(folder, key)
                raise SimulationError(f"{job.label}: ngspice error in {kept}/deck.sp: {error}") from None
            cache_write(key, cache_entry(key, f"{job.label}, input {edge}", values, found, elapsed))
            parts.append(values)
            warnings += found
            seconds += elapsed
            fresh += elapsed
        if short is not None:
            reasons.append(short)
            hold *= 2.0
            continue
        return Outcome(job.label, merge(job.label, parts), tuple(digests), hold, from_cache == len(digests),
                       seconds, warnings, len(refused), from_cache, fresh)
    kept = BUILD / "runs" / "failed" / key
    raise SimulationError(f"{job.label}: measure failed after {job.doublings} window doublings "
                          f"({'; '.join(reasons)}); deck kept in {kept}/deck.sp")


def _operating_point(job, text, folder, setup, key):
    """The operating point of a deck about to run; a failed one is kept with the deck's key."""
    try:
        check_operating_point(text, folder, setup, job.ignored)
    except OperatingPointOff as error:
        kept = _keep(folder, key)
        raise OperatingPointOff(f"{error} in {kept}/deck.sp") from None
    except NgspiceError as error:
        kept = _keep(folder, key)
        raise SimulationError(f"{job.label}: ngspice error in the operating point deck {kept}/deck.sp: "
                              f"{ngspice.describe(error.problems, kept / 'deck.sp')}") from None
    except (SimulationError, ValueError) as error:
        kept = _keep(folder, key)
        raise SimulationError(f"{job.label}: operating point deck {kept}/deck.sp: {error}") from None


def _keep(folder, key):
    target = BUILD / "runs" / "failed" / key
    target.mkdir(parents=True, exist_ok=True)
    for name in ("deck.sp", "deck.log", ".spiceinit"):
        if (folder / name).exists():
            shutil.copy(folder / name, target / name)
    return target


def cached(job):
    """The outcome of a job whose decks at the first hold are all in the cache; None sends it to a worker."""
    parts, digests, warnings, seconds = [], [], [], 0.0
    for edge in decks.EDGES:
        key = digest(decks.transient(job.setup, job.hold_ps, edge))
        try:
            entry = cache_read(key, expected_measures(job.setup, edge), job.ignored)
        except BadEntry:
            # the worker names the entry and runs the deck again
            return None
        if entry is None:
            return None
        parts.append(entry["values"])
        digests.append(key)
        warnings += entry["warnings"]
        seconds += entry["seconds"]
    return Outcome(job.label, merge(job.label, parts), tuple(digests), job.hold_ps, True, seconds, warnings, 0,
                   len(digests))


def run(jobs, workers, what="decks"):
    """Run every job on a pool of workers, one folder each; fails on the first failed deck.

    Jobs already in the cache are read here, so a step served from the cache starts no pool.
    """
    if workers < 1:
        raise ValueError("workers must be at least 1")
    outcomes = [None] * len(jobs)
    if not jobs:
        return outcomes
    progress = Progress(sys.stderr, what, len(jobs) * len(decks.EDGES))
    for index, job in enumerate(jobs):
        outcomes[index] = cached(job)
        if outcomes[index] is not None:
            _advance(progress, outcomes[index])
    left = [(index, job) for index, job in enumerate(jobs) if outcomes[index] is None]
    if left:
        context = multiprocessing.get_context("spawn")
        queue = context.Queue()
        for index in range(workers):
            queue.put(index)
        with context.Pool(min(workers, len(left)), initializer=_start_worker,
                          initargs=(queue, os.getpid())) as pool:
            for index, outcome in pool.imap_unordered(_indexed, left, chunksize=4):
                outcomes[index] = outcome
                _advance(progress, outcome)
    progress.close()
    return outcomes


def _advance(progress, outcome):
    for deck in range(outcome.decks):
        progress.advance(deck < outcome.cached_decks)


class Progress:
    """Decks done, cached and left: one line rewritten in place on a terminal, else a line a tenth of the step."""

    def __init__(self, stream, what, total):
        self.stream = stream
        self.what = what
        self.total = total
        self.done = self.cached = self.tenths = 0
        self.terminal = stream.isatty()
        if not self.terminal:
            self._write(f"{what}: {total} decks\n")

    def advance(self, cached):
        self.done += 1
        self.cached += bool(cached)
        status = f"{self.what}: {self.done} done, {self.cached} cached, {self.total - self.done} left"
        if self.terminal:
            if self.done % 20 == 0 or self.done == self.total:
                self._write(f"\r{status}   ")
            return
        tenths = self.done * 10 // self.total
        if tenths > self.tenths:
            self.tenths = tenths
            self._write(status + "\n")

    def close(self):
        if self.terminal:
            self._write("\n")

    def _write(self, text):
        self.stream.write(text)
        self.stream.flush()


def _indexed(item):
    index, job = item
    return index, run_job(job)


def default_workers():
    """The cores that this process may run on, as nproc counts them."""
    return len(os.sched_getaffinity(0))
