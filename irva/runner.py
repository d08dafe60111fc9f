import dataclasses
import hashlib
import json
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import decks, ngspice

BUILD = Path("build")
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b", re.MULTILINE)
FAILED_MEASURE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*failed!", re.MULTILINE | re.IGNORECASE)


class SimulationError(Exception):
    pass


class MeasureFailed(SimulationError):
    pass


class TimestepTooSmall(SimulationError):
    pass


@dataclass
class Job:
    """One deck to run: its setup, first hold time, and how often the window may double and the step halve."""
    label: str
    setup: decks.Setup
    hold_ps: float
    doublings: int
    halvings: int


@dataclass
class Outcome:
    label: str
    values: dict
    digest: str
    hold_ps: float
    cached: bool
    seconds: float


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


# CACHE

def cache_path(key):
    return BUILD / "cache" / key[:2] / f"{key}.json"


def cache_read(key):
    path = cache_path(key)
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def cache_write(key, record):
    path = cache_path(key)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(record, sort_keys=True))
    os.replace(temporary, path)


# NGSPICE

def parse_output(text, expected):
    failed = set(FAILED_MEASURE.findall(text))
    values = {}
    for name, value in MEASURE.findall(text):
        if name in expected:
            values[name] = float(value)
    missing = [name for name in expected if name not in values]
    errors = [line.strip() for line in text.splitlines()
              if (line.strip().startswith("Error") and "measure" not in line.lower())
              or "Timestep too small" in line or "simulation(s) aborted" in line]
    return values, missing or sorted(failed & set(expected)), errors


def run_ngspice(text, folder, osdi, expected):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit(osdi))
    (folder / "deck.sp").write_text(text)
    start = time.perf_counter()
    with open(folder / "deck.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.perf_counter() - start
    output = (folder / "deck.log").read_text(errors="replace")
    values, missing, errors = parse_output(output, expected)
    if any("Timestep too small" in error for error in errors):
        raise TimestepTooSmall("; ".join(errors))
    if errors or (process.returncode != 0 and not missing):
        raise SimulationError("; ".join(errors) or f"ngspice exited with {process.returncode}")
    if missing:
        raise MeasureFailed(f"measure failed: {', '.join(missing)}")
    return values, seconds


def expected_measures(setup):
    names = []
    for edge in decks.EDGES:
        names += [f"delay_{edge}", f"transition_{edge}", f"settle_{edge}", f"final_{edge}", f"charge_{edge}"]
    return names


def settled(setup, values):
    """The output must reach its rail within the window, else the window was short."""
    vdd = setup.corner["vdd"]
    limit = setup.settle_pct / 100.0 * vdd
    for edge in decks.EDGES:
        rail = vdd if edge == "rise" else 0.0
        if abs(values[f"final_{edge}"] - rail) > limit:
            return False
    return True


# WORKERS

_worker_folder = None


def _start_worker(queue, parent):
    global _worker_folder
    _worker_folder = BUILD / "runs" / f"p{parent}" / f"worker{queue.get()}"


def run_job(job):
    """Run one deck, halving the step when ngspice's timestep control gives up."""
    setup = job.setup
    for halving in range(job.halvings + 1):
        try:
            return _run_windows(job, setup)
        except TimestepTooSmall as error:
            if halving == job.halvings:
                raise SimulationError(f"{job.label}: {error} after {job.halvings} step halvings") from None
            setup = dataclasses.replace(setup, step_ps=setup.step_ps / 2)


def _run_windows(job, setup):
    folder = _worker_folder or BUILD / "runs" / f"p{os.getpid()}" / "worker0"
    hold = job.hold_ps
    reasons = []
    for attempt in range(job.doublings + 1):
        text = decks.transient(setup, hold)
        key = digest(text)
        record = cache_read(key)
        if record is not None:
            return Outcome(job.label, record["values"], key, hold, True, record["seconds"])
        try:
            values, seconds = run_ngspice(text, folder, setup.osdi, expected_measures(setup))
            if not settled(setup, values):
                raise MeasureFailed("output not settled at the end of the window")
        except MeasureFailed as error:
            reasons.append(f"hold {hold:g} ps: {error}")
            _keep(folder, key)
            hold *= 2.0
            continue
        except TimestepTooSmall:
            _keep(folder, key)
            raise
        except SimulationError as error:
            kept = _keep(folder, key)
            raise SimulationError(f"{job.label}: ngspice error in {kept}/deck.sp: {error}") from None
        cache_write(key, {"values": values, "seconds": seconds, "label": job.label})
        return Outcome(job.label, values, key, hold, False, seconds)
    kept = BUILD / "runs" / "failed" / key
    raise SimulationError(f"{job.label}: measure failed after {job.doublings} window doublings "
                          f"({'; '.join(reasons)}); deck kept in {kept}/deck.sp")


def _keep(folder, key):
    target = BUILD / "runs" / "failed" / key
    target.mkdir(parents=True, exist_ok=True)
    for name in ("deck.sp", "deck.log", ".spiceinit"):
        if (folder / name).exists():
            shutil.copy(folder / name, target / name)
    return target


def run(jobs, workers, what="decks"):
    """Run every job on a pool of workers, one folder each; fails on the first failed deck."""
    if workers < 1:
        raise ValueError("workers must be at least 1")
    outcomes = [None] * len(jobs)
    done = cached = 0
    if not jobs:
        return outcomes
    context = multiprocessing.get_context("spawn")
    queue = context.Queue()
    for index in range(workers):
        queue.put(index)
    with context.Pool(workers, initializer=_start_worker, initargs=(queue, os.getpid())) as pool:
        for index, outcome in pool.imap_unordered(_indexed, list(enumerate(jobs)), chunksize=4):
            outcomes[index] = outcome
            done += 1
            cached += outcome.cached
            if done % 20 == 0 or done == len(jobs):
                sys.stderr.write(f"\r{what}: {done} done, {cached} cached, {len(jobs) - done} left   ")
                sys.stderr.flush()
    sys.stderr.write("\n")
    return outcomes


def _indexed(item):
    index, job = item
    return index, run_job(job)


def default_workers():
    return os.cpu_count() or 1
