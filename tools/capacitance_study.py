import argparse
import hashlib
import json
import math
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from irva import config as configuration
from irva import header, kit, netlist, validation

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "irva.toml"
CACHE = ROOT / "build" / "capacitance"
REPORT = ROOT / "reports" / "capacitance.md"
FLAVOUR = "R"

# TRANSIENT
START_PS = 10.0
STEP_PS = 0.25
FIRST_HOLD_PS = 400.0
HOLD_DOUBLINGS = 3
SETTLE = 5e-4  # of vdd, at every final_ measure of a deck

# PLAN
FANOUTS = (1, 2, 3, 4)
SWEEP_FF = tuple(round(0.2 * index, 3) for index in range(1, 41))  # lumped load on the driver
CHECKS = 9  # lumped decks at k times C_delay, drawn with the configuration's seed
CORNERS = ("tt", "ff", "ss")
EDGES = ("rise", "fall")

# driver cell, switching pin and side inputs; both drivers invert
DRIVERS = {
    "INVx1": ("A", {}),
    "NAND3xp33": ("A", {"B": 1, "C": 1}),
}

# receiver cell, switching pin and side inputs
RECEIVERS = [
    ("INVx1", "A", {}),
    ("NAND3xp33", "A", {"B": 1, "C": 1}),
    ("NAND3xp33", "B", {"A": 1, "C": 1}),
    ("NAND3xp33", "C", {"A": 1, "B": 1}),
    ("AOI22xp5", "A1", {"A2": 1, "B1": 1, "B2": 0}),
    ("AOI22xp5", "A2", {"A1": 1, "B1": 1, "B2": 0}),
    ("AOI22xp5", "B1", {"B2": 1, "A1": 1, "A2": 0}),
    ("AOI22xp5", "B2", {"B1": 1, "A1": 1, "A2": 0}),
    ("XOR2xp5", "A", {"B": 0}),
    ("XOR2xp5", "A", {"B": 1}),
    ("XOR2xp5", "B", {"A": 0}),
    ("XOR2xp5", "B", {"A": 1}),
    ("MAJIxp5", "A", {"B": 1, "C": 0}),
    ("MAJIxp5", "B", {"A": 1, "C": 0}),
    ("MAJIxp5", "C", {"A": 1, "B": 0}),
    ("BUFx8", "A", {}),
]

# drivers and receiver loads (indices into the table loads) of each corner
PLANS = {
    "tt": dict(drivers=("INVx1", "NAND3xp33"), loads=(0, 1)),
    "ff": dict(drivers=("INVx1", "NAND3xp33"), loads=(0, 1)),
    "ss": dict(drivers=("INVx1",), loads=(0,)),
}

# convention: charge measure of the receiver's input source
CONVENTIONS = {"1": "q_swing", "2": "q_transition", "3": "q_threshold"}


class StudyError(Exception):
    pass


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def other(edge):
    return "fall" if edge == "rise" else "rise"


def receiver_label(cell, pin, side):
    states = ",".join(f"{name}={level}" for name, level in side.items() if cell == "XOR2xp5")
    return f"{cell} {pin}" + (f" ({states})" if states else "")


def receiver_key(receiver):
    cell, pin, side = receiver
    return f"{cell}_{pin}_" + "".join(f"{name}{level}" for name, level in side.items())


# KIT

@dataclass(frozen=True)
class Corner:
    name: str
    model: str
    vdd: float
    temperature: float
    thresholds: object
    delay: float  # shares of vdd
    lower: float
    upper: float


def read_corner(settings, name, full_names):
    """One delay threshold and one slew band serve both edges, so the kit header must hold them that way."""
    spec = settings.corner(name)
    thresholds = header.kit_header(settings, full_names, name).thresholds()
    levels = {
        "delay": {thresholds.input_rise, thresholds.input_fall, thresholds.output_rise, thresholds.output_fall},
        "lower": {thresholds.slew_lower_rise, thresholds.slew_lower_fall},
        "upper": {thresholds.slew_upper_rise, thresholds.slew_upper_fall},
    }
    for level, values in levels.items():
        if len(values) != 1:
            raise StudyError(f"{name}: the kit header gives the {level} threshold as {sorted(values)}, "
                             "and this study takes one value for both edges")
    return Corner(name=name, model=kit.model_file(settings, name), vdd=float(spec["vdd"]),
                  temperature=float(spec["temperature"]), thresholds=thresholds,
                  **{level: values.pop() / 100.0 for level, values in levels.items()})


class Study:
    def __init__(self, settings, cache=CACHE):
        self.cache = Path(cache)
        names = list(dict.fromkeys([*DRIVERS, *(receiver[0] for receiver in RECEIVERS)]))
        self.cells = {name: netlist.read_cell(settings, name, FLAVOUR) for name in names}
        full_names = [cell.name for cell in self.cells.values()]
        self.corners = {name: read_corner(settings, name, full_names) for name in CORNERS}
        self.spiceinit = f"set num_threads=1\nosdi {kit.osdi_file(settings)}\n"
        self.ignored = {name.lower() for name in settings.texts("ngspice.ignored_model_parameters")}
        self.slews = settings.numbers("grid.slews_ps")
        self.loads = {name: settings.loads(name) for name in names}
        self.seed = settings.count("seed")

    # DECK TEXT
    # The deck text is the cache key, so any change below, the "captest" titles included, reruns every deck.

    def head(self, title, corner, cells):
        spec = self.corners[corner]
        subcircuits = "\n".join(self.cells[cell].instrumented_text.rstrip() + "\n" for cell in dict.fromkeys(cells))
        return [f"* {title}", f".include {spec.model}", f".temp {spec.temperature:g}", f".param vdd={spec.vdd:g}",
                "", subcircuits, "* SUPPLIES", "vvdd VDD 0 {vdd}", "vvss VSS 0 0", "vhi hi 0 {vdd}", "vlo lo 0 0"]

    def instance(self, name, cell, nets):
        cell = self.cells[cell]
        return f"x{name} " + " ".join(nets.get(port, port) for port in cell.ports) + f" {cell.name}"

    def ramp(self, corner, edge, slew_ps):
        full = self.corners[corner].thresholds.ramp_ps(slew_ps)
        low, high = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
        return f"vin in 0 pwl(0 {low} {START_PS}p {low} {START_PS + full:.6g}p {high})", full

    def driver_measures(self, corner, edge_in, end_ps):
        spec = self.corners[corner]
        edge_out = other(edge_in)
        first, last = (spec.lower, spec.upper) if edge_out == "rise" else (spec.upper, spec.lower)
        return [
            ".measure tran delay " + crossing("trig", "in", spec.delay, edge_in) + " "
            + crossing("targ", "net", spec.delay, edge_out),
            ".measure tran transition " + crossing("trig", "net", first, edge_out) + " "
            + crossing("targ", "net", last, edge_out),
            f".measure tran final_net find v(net) at={end_ps:.6g}p",
        ]

    def path(self, corner, driver, receiver, edge_in, slew_ps, fanout, load_ff, hold_ps):
        cell, pin, side = receiver
        driver_pin, driver_side = DRIVERS[driver]
        lines = self.head(f"captest path {driver} -> {fanout} x {receiver_label(*receiver)}", corner, [driver, cell])
        source, full = self.ramp(corner, edge_in, slew_ps)
        end = START_PS + full + hold_ps
        drive = self.instance("drv", driver, {driver_pin: "in", "Y": "net", **side_nets(driver_side)})
        lines += ["", "* NETLIST", drive]
        for index in range(1, fanout + 1):
            lines.append(self.instance(f"r{index}", cell, {pin: "net", "Y": f"out{index}", **side_nets(side)}))
            lines.append(f"cload{index} out{index} 0 {load_ff}f")
        lines += ["", "* STIMULUS", source, "", transient(end), ""] + self.driver_measures(corner, edge_in, end)
        delay = self.corners[corner].delay
        lines.append(".measure tran receiver " + crossing("trig", "net", delay, other(edge_in)) + " "
                     + crossing("targ", "out1", delay, "cross"))
        for index in range(1, fanout + 1):
            lines.append(f".measure tran final_out{index} find v(out{index}) at={end:.6g}p")
        return "\n".join(lines + [".end"]) + "\n"

    def lumped(self, corner, driver, edge_in, slew_ps, load_ff, hold_ps):
        driver_pin, driver_side = DRIVERS[driver]
        lines = self.head(f"captest lumped {driver} {load_ff} fF", corner, [driver])
        source, full = self.ramp(corner, edge_in, slew_ps)
        end = START_PS + full + hold_ps
        drive = self.instance("drv", driver, {driver_pin: "in", "Y": "net", **side_nets(driver_side)})
        lines += ["", "* NETLIST", drive, f"cload net 0 {load_ff}f", "", "* STIMULUS", source, "", transient(end), ""]
        lines += self.driver_measures(corner, edge_in, end)
        return "\n".join(lines + [".end"]) + "\n"

    def alone(self, corner, receiver, edge_in, slew_ps, load_ff, hold_ps):
        cell, pin, side = receiver
        spec = self.corners[corner]
        lines = self.head(f"captest receiver {receiver_label(*receiver)}", corner, [cell])
        source, full = self.ramp(corner, edge_in, slew_ps)
        end = START_PS + full + hold_ps
        lines += ["", "* NETLIST", self.instance("rcv", cell, {pin: "in", "Y": "out", **side_nets(side)}),
                  f"cload out 0 {load_ff}f", "", "* STIMULUS", source, "", transient(end), ""]
        for name, (start, stop) in windows(spec, full, end).items():
            lines.append(f".measure tran {name} integ i(vin) from={start:.6g}p to={stop:.6g}p")
        lines.append(".measure tran delay " + crossing("trig", "in", spec.delay, edge_in) + " "
                     + crossing("targ", "out", spec.delay, "cross"))
        lines.append(f".measure tran final_out find v(out) at={end:.6g}p")
        lines.append(f".measure tran current_end find i(vin) at={end:.6g}p")
        return "\n".join(lines + [".end"]) + "\n"

    def deck(self, job, hold_ps):
        return getattr(self, job.build)(*job.arguments, hold_ps)


def side_nets(side):
    return {pin: ("hi" if level else "lo") for pin, level in side.items()}


def crossing(kind, node, share, edge):
    return f"{kind} v({node}) val={{vdd*{share}}} {edge}=1"


def transient(end_ps):
    return f".tran {STEP_PS}p {end_ps + 2 * STEP_PS:.6g}p 0 {STEP_PS}p"


def windows(corner, full_ps, end_ps):
    """Charge windows on the input ramp, in ps."""
    return {
        "q_swing": (START_PS, end_ps),
        "q_transition": (START_PS + corner.lower * full_ps, START_PS + corner.upper * full_ps),
        "q_threshold": (START_PS, START_PS + corner.delay * full_ps),
    }


def swings(corner):
    """Share of vdd that each charge window covers."""
    return {"q_swing": 1.0, "q_transition": corner.upper - corner.lower, "q_threshold": corner.delay}


def capacitance(values, edge_in, corner, convention):
    name = CONVENTIONS[convention]
    # ngspice counts source current into its positive node, so a rising input draws a negative charge
    sign = -1.0 if edge_in == "rise" else 1.0
    return sign * values[name] / (swings(corner)[name] * corner.vdd) * 1e15


# NGSPICE

MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILED = re.compile(r"^\.?meas\w*\s+\w+\s+(\w+)\b.*failed", re.IGNORECASE)
UNRECOGNIZED = re.compile(r"unrecognized parameter \(([^)]*)\)", re.IGNORECASE)
BAD = re.compile(r"\b(error|fatal|abort|aborted)\b|timestep too small|unknown parameter|undefined parameter"
                 r"|can't find model|unable to find definition", re.IGNORECASE)


def measures_of(text):
    return [line.split()[2].lower() for line in text.splitlines() if line.startswith(".measure")]


def read_log(text, expected, deck, ignored):
    """Measures of an ngspice log; any failed, garbled or missing measure or error line fails the deck."""
    values, problems = {}, []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        match = MEASURE.match(line)
        if match and match.group(1) in expected:
            name, word = match.groups()
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                problems.append(f"log line {number}: measure {name} reads {word!r}")
            elif name in values and values[name] != value:
                problems.append(f"log line {number}: measure {name} printed twice")
            else:
                values[name] = value
            continue
        unknown = UNRECOGNIZED.search(line)
        if unknown and unknown.group(1).lower() in ignored:
            continue
        if FAILED.match(line) or unknown or BAD.search(line):
            problems.append(f"log line {number}: {line[:160]}")
    missing = [name for name in expected if name not in values]
    if missing:
        problems.append("no value for " + ", ".join(missing))
    if problems:
        raise StudyError(f"{relative(deck)}: " + "; ".join(problems[:6]))
    return values


def settled(values, vdd):
    return all(min(abs(value), abs(value - vdd)) <= SETTLE * vdd
               for name, value in values.items() if name.startswith("final_"))


@dataclass(frozen=True)
class Job:
    stage: str
    name: str
    corner: str
    build: str
    arguments: tuple


@dataclass
class Outcome:
    job: Job
    values: dict
    runs: int
    served: int


def run_deck(text, folder, spiceinit, ignored):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(spiceinit)
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise StudyError(f"{relative(deck)}: ngspice is not on PATH") from None
    (folder / "log.txt").write_text(run.stdout)
    values = read_log(run.stdout, measures_of(text), deck, ignored)
    if run.returncode != 0:
        raise StudyError(f"{relative(deck)}: ngspice exited with {run.returncode}")
    return values


def cached_values(path, text):
    expected = set(measures_of(text))
    try:
        entry = json.loads(path.read_text())
        values, problems = entry["values"], entry["problems"]
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{relative(path)}: unreadable cache entry ({error})") from None
    if problems or set(values) != expected or not all(math.isfinite(value) for value in values.values()):
        raise StudyError(f"{relative(path)}: cache entry of a failed deck: {problems or sorted(values)}")
    return values


def simulate(study, job):
    """Run a deck, doubling the hold while any output has not settled."""
    folder = study.cache / job.corner / job.stage / job.name
    vdd = study.corners[job.corner].vdd
    hold = FIRST_HOLD_PS
    runs = served = 0
    for attempt in range(HOLD_DOUBLINGS + 1):
        text = study.deck(job, hold)
        digest = hashlib.sha256((text + study.spiceinit).encode()).hexdigest()
        cached = folder / f"result-{digest[:16]}.json"
        if cached.exists():
            values = cached_values(cached, text)
            served += 1
        else:
            values = run_deck(text, folder, study.spiceinit, study.ignored)
            cached.write_text(json.dumps(dict(values=values, problems=[], hold_ps=hold, attempt=attempt)))
            runs += 1
        if settled(values, vdd):
            return Outcome(job, values, runs, served)
        hold *= 2
    raise StudyError(f"{relative(folder / 'deck.sp')}: an output is not within {100 * SETTLE:g} % of a rail "
                     f"after a hold of {hold / 2:g} ps")


def run_all(study, jobs, workers, tally):
    outcomes = [None] * len(jobs)
    with ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(simulate, study, job): index for index, job in enumerate(jobs)}
        try:
            for future in as_completed(futures):
                outcomes[futures[future]] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    for outcome in outcomes:
        entry = tally.setdefault((outcome.job.corner, outcome.job.stage), dict(decks=0, runs=0, served=0))
        entry["decks"] += 1
        entry["runs"] += outcome.runs
        entry["served"] += outcome.served
    for key in dict.fromkeys((job.corner, job.stage) for job in jobs):
        entry = tally[key]
        print(f"{key[0]} {key[1]}: {entry['decks']} decks, {entry['runs']} ngspice runs, "
              f"{entry['served']} served from the cache", file=sys.stderr, flush=True)
    return outcomes


# STAGES

def sweep_jobs(study, corner):
    return [Job("lumped", f"{driver}_{edge}_{slew:g}_{load:g}", corner, "lumped", (corner, driver, edge, slew, load))
            for driver in PLANS[corner]["drivers"] for edge in EDGES for slew in study.slews for load in SWEEP_FF]


def path_jobs(study, corner):
    jobs = []
    for driver in PLANS[corner]["drivers"]:
        for receiver in RECEIVERS:
            loads = [study.loads[receiver[0]][index] for index in PLANS[corner]["loads"]]
            for edge in EDGES:
                for slew in study.slews:
                    for fanout in FANOUTS:
                        for load in loads:
                            name = f"{driver}_{receiver_key(receiver)}_{edge}_{slew:g}_{fanout}_{load:g}"
                            jobs.append(Job("path", name, corner, "path",
                                            (corner, driver, receiver, edge, slew, fanout, load)))
    return jobs


def table_jobs(study, corner):
    return [Job("table", f"{receiver_key(receiver)}_{edge}_{slew:g}_{load:g}", corner, "alone",
                (corner, receiver, edge, slew, load))
            for receiver in RECEIVERS for edge in EDGES for slew in study.slews for load in study.loads[receiver[0]]]


def matched_jobs(paths):
    """Each receiver alone on a ramp of the driver's output transition in its path."""
    jobs = []
    for outcome in paths:
        corner, _, receiver, edge, _, _, load = outcome.job.arguments
        transition = round(outcome.values["transition"] * 1e12, 3)
        arguments = (corner, receiver, other(edge), transition, load)
        jobs.append(Job("matched", outcome.job.name, corner, "alone", arguments))
    return jobs


def measure(study, corner, workers, tally):
    stages = {}
    for stage, jobs in (("lumped", sweep_jobs(study, corner)), ("path", path_jobs(study, corner)),
                        ("table", table_jobs(study, corner))):
        stages[stage] = run_all(study, jobs, workers, tally)
    stages["matched"] = run_all(study, matched_jobs(stages["path"]), workers, tally)
    return stages


# LUMPED CURVES

class Curve:
    """Driver delay and transition against a lumped load, for one driver, edge and slew."""

    def __init__(self, loads, delays, transitions):
        order = np.argsort(loads)
        self.loads = np.asarray(loads, dtype=float)[order]
        self.delay = PchipInterpolator(self.loads, np.asarray(delays, dtype=float)[order])
        self.transition = PchipInterpolator(self.loads, np.asarray(transitions, dtype=float)[order])

    def inside(self, load):
        return self.loads[0] <= load <= self.loads[-1]

    def invert(self, function, target):
        grid = np.linspace(self.loads[0], self.loads[-1], 20001)
        values = function(grid)
        if np.any(np.diff(values) <= 0):
            raise StudyError("lumped sweep is not monotonic")
        if not values[0] <= target <= values[-1]:
            raise StudyError(f"target {target:.6g} is outside the lumped sweep ({values[0]:.6g} to {values[-1]:.6g})")
        return float(np.interp(target, values, grid))


def next_delay(points, slew):
    """Receiver delay at a slew, linear between its ramp decks and extended below the fastest."""
    points = sorted(points)
    slews = np.array([point[0] for point in points])
    delays = np.array([point[1] for point in points])
    if slew > slews[-1]:
        raise StudyError(f"slew {slew:.4g} ps is above the receiver's slowest ramp deck ({slews[-1]:g} ps)")
    index = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    share = (slew - slews[index]) / (slews[index + 1] - slews[index])
    return float(delays[index] + share * (delays[index + 1] - delays[index])), slew < slews[0]


# ANALYSIS

def analyse(study, corner, stages):
    spec = study.corners[corner]

    # lumped curves
    points = {}
    for outcome in stages["lumped"]:
        _, driver, edge, slew, load = outcome.job.arguments
        entry = points.setdefault((driver, edge, float(slew)), ([], [], []))
        entry[0].append(float(load))
        entry[1].append(outcome.values["delay"] * 1e12)
        entry[2].append(outcome.values["transition"] * 1e12)
    curves = {key: Curve(*entry) for key, entry in points.items()}

    # conventions at the table points, as a library would hold them
    pooled, ramps = {}, {}
    for outcome in stages["table"]:
        _, receiver, edge, slew, load = outcome.job.arguments
        cell, pin, _ = receiver
        for convention in CONVENTIONS:
            pooled.setdefault((cell, pin, edge, convention), []).append(
                capacitance(outcome.values, edge, spec, convention))
        ramps.setdefault((receiver_key(receiver), edge, float(load)), []).append(
            (float(slew), outcome.values["delay"] * 1e12))
    expected = {}
    for cell, pin, _ in RECEIVERS:
        expected[(cell, pin)] = expected.get((cell, pin), 0) + len(study.slews) * len(study.loads[cell])
    library = {}
    for (cell, pin, edge, convention), values in pooled.items():
        if len(values) != expected[(cell, pin)]:
            raise StudyError(f"{corner}: {cell} {pin} {edge} has {len(values)} table points")
        library[(cell, pin, edge, convention)] = dict(mean=sum(values) / len(values), max=max(values))

    # every path against its receiver alone at the path's slew
    alone = {outcome.job.name: outcome for outcome in stages["matched"]}
    cases, extended, readings, fastest = [], 0, 0, math.inf
    for outcome in stages["path"]:
        name = outcome.job.name
        _, driver, receiver, edge_in, slew, fanout, load = outcome.job.arguments
        cell, pin, _ = receiver
        edge = other(edge_in)
        curve = curves[(driver, edge_in, float(slew))]
        partner = alone[name].values
        delay = outcome.values["delay"] * 1e12
        transition = outcome.values["transition"] * 1e12
        try:
            c_delay = curve.invert(curve.delay, delay)
            c_slew = curve.invert(curve.transition, transition)
        except StudyError as error:
            raise StudyError(f"{corner} path {name}: {error}") from None
        case = dict(corner=corner, driver=driver, cell=cell, pin=pin, label=receiver_label(*receiver),
                    key=receiver_key(receiver), edge=edge, slew=float(slew), fanout=fanout, load=float(load),
                    delay=delay, transition=transition, receiver_delay=outcome.values["receiver"] * 1e12,
                    receiver_alone_delay=partner["delay"] * 1e12, c_delay=c_delay / fanout, c_slew=c_slew / fanout)
        ramp_points = ramps[(case["key"], edge, case["load"])] + [(transition, case["receiver_alone_delay"])]
        for convention in CONVENTIONS:
            case[f"matched{convention}"] = capacitance(partner, edge, spec, convention)
            for statistic in ("mean", "max"):
                total = library[(cell, pin, edge, convention)][statistic] * fanout
                if not curve.inside(total):
                    raise StudyError(f"{corner} path {name}: {total:.4g} fF is outside the lumped sweep")
                tag = f"{convention}{statistic}"
                slew_estimate = float(curve.transition(total))
                estimate, below = next_delay(ramp_points, slew_estimate)
                readings += 1
                if below:
                    extended += 1
                    fastest = min(fastest, slew_estimate)
                case[f"error_delay_{tag}"] = float(curve.delay(total)) - delay
                case[f"error_slew_{tag}"] = slew_estimate - transition
                case[f"error_next_{tag}"] = estimate - case["receiver_alone_delay"]
                case[f"error_pair_{tag}"] = case[f"error_delay_{tag}"] + estimate - case["receiver_delay"]
        cases.append(case)
    return dict(corner=corner, cases=cases, library=library, extended=(extended, readings, fastest))


def check_inversion(study, cases, workers, tally):
    """Lumped decks at k times C_delay must give the path's own driver delay."""
    picked = random.Random(study.seed).sample(cases, CHECKS)
    jobs = [Job("check", f"case{index}", case["corner"], "lumped",
                (case["corner"], case["driver"], other(case["edge"]), case["slew"],
                 round(case["c_delay"] * case["fanout"], 4)))
            for index, case in enumerate(picked)]
    outcomes = run_all(study, jobs, workers, tally)
    return max(abs(outcome.values["delay"] * 1e12 - case["delay"]) for outcome, case in zip(outcomes, picked))


# REPORT

def spread(values):
    return f"{np.mean(values):.3f} [{min(values):.3f}, {max(values):.3f}]"


def band(values, digits):
    return f"{min(values):+.{digits}f} .. {max(values):+.{digits}f}"


def row(cells):
    return "| " + " | ".join(cells) + " |"


def by_pin(analysis):
    groups = {}
    for case in analysis["cases"]:
        groups.setdefault((case["label"], case["edge"]), []).append(case)
    order = [receiver_label(*receiver) for receiver in RECEIVERS]
    return sorted(groups.items(), key=lambda item: (order.index(item[0][0]), item[0][1]))


def ratio_table(analysis):
    rows = [row(["pin", "edge", "C_delay/k fF", "C_slew/k fF"]
                + [f"conv. {convention} : {target}" for target in ("C_delay", "C_slew") for convention in CONVENTIONS]),
            row(["---"] * 10)]
    for (label, edge), cases in by_pin(analysis):
        cells = [label, edge, spread([case["c_delay"] for case in cases]), spread([case["c_slew"] for case in cases])]
        for target in ("c_delay", "c_slew"):
            for convention in CONVENTIONS:
                ratios = [case[f"matched{convention}"] / case[target] for case in cases]
                cells.append(f"{np.mean(ratios):.3f} [{min(ratios):.2f}, {max(ratios):.2f}]")
        rows.append(row(cells))
    return rows


def summary_table(analyses):
    rows = [row(["corner", "path cases"] + [f"conv. {convention} : C_delay" for convention in CONVENTIONS]
                + ["C_slew : C_delay"]),
            row(["---"] * 6)]
    for analysis in analyses:
        cases = analysis["cases"]
        cells = [analysis["corner"], str(len(cases))]
        for convention in CONVENTIONS:
            ratios = np.array([case[f"matched{convention}"] / case["c_delay"] for case in cases])
            cells.append(f"{ratios.mean():.3f} [{ratios.min():.3f}, {ratios.max():.3f}], "
                         f"rms {100 * np.sqrt(np.mean((ratios - 1) ** 2)):.1f} %")
        ratios = np.array([case["c_slew"] / case["c_delay"] for case in cases])
        cells.append(f"{ratios.mean():.3f} [{ratios.min():.2f}, {ratios.max():.2f}]")
        rows.append(row(cells))
    return rows


def error_table(analyses):
    rows = [row(["corner", "pin cap.", "driver delay ps", "driver delay %", "% mean", "change from today ps",
                 "change from today %", "driver slew ps", "driver slew %", "next stage from slew ps",
                 "two stages %", "two stages % mean, rms"]),
            row(["---"] * 12)]
    for analysis in analyses:
        cases = analysis["cases"]
        for convention in CONVENTIONS:
            for statistic in ("mean", "max"):
                tag = f"{convention}{statistic}"
                errors = [case[f"error_delay_{tag}"] for case in cases]
                shares = [100 * case[f"error_delay_{tag}"] / case["delay"] for case in cases]
                changes = [case[f"error_delay_{tag}"] - case["error_delay_1mean"] for case in cases]
                change_shares = [100 * change / case["delay"] for change, case in zip(changes, cases)]
                slews = [case[f"error_slew_{tag}"] for case in cases]
                slew_shares = [100 * case[f"error_slew_{tag}"] / case["transition"] for case in cases]
                nexts = [case[f"error_next_{tag}"] for case in cases]
                pairs = np.array([100 * case[f"error_pair_{tag}"] / (case["delay"] + case["receiver_delay"])
                                  for case in cases])
                rows.append(row([analysis["corner"], f"{convention}, {statistic}", band(errors, 2), band(shares, 1),
                                 f"{np.mean(shares):+.2f}", band(changes, 2), band(change_shares, 1), band(slews, 1),
                                 band(slew_shares, 0), band(nexts, 2), band(pairs, 1),
                                 f"{pairs.mean():+.2f}, {np.sqrt(np.mean(pairs ** 2)):.2f}"]))
    return rows


def library_table(analysis):
    rows = [row(["pin", "edge"] + [f"conv. {convention} mean / max" for convention in CONVENTIONS]), row(["---"] * 5)]
    for cell, pin in dict.fromkeys((cell, pin) for cell, pin, _ in RECEIVERS):
        for edge in EDGES:
            cells = [f"{cell} {pin}", edge]
            for convention in CONVENTIONS:
                entry = analysis["library"][(cell, pin, edge, convention)]
                cells.append(f"{entry['mean']:.3f} / {entry['max']:.3f}")
            rows.append(row(cells))
    return rows


def count_table(study, tally):
    rows = [row(["corner", "drivers", "receiver loads fF", "lumped decks", "path decks", "table-point decks",
                 "matched-slew decks", "ngspice runs with hold doublings", "served from the cache", "run now"]),
            row(["---"] * 10)]
    for corner in CORNERS:
        plan = PLANS[corner]
        loads = [f"{study.loads['INVx1'][index]:g}" for index in plan["loads"]]
        buffer = [f"{study.loads['BUFx8'][index]:g}" for index in plan["loads"]]
        stages = [tally[(corner, stage)] for stage in ("lumped", "path", "table", "matched")]
        runs = sum(entry["runs"] for entry in stages)
        served = sum(entry["served"] for entry in stages)
        rows.append(row([corner, ", ".join(plan["drivers"]), f"{', '.join(loads)} (BUFx8 {', '.join(buffer)})"]
                        + [str(entry["decks"]) for entry in stages] + [str(runs + served), str(served), str(runs)]))
    return rows


def shape_line(analysis):
    cases = analysis["cases"]
    gaps = [case["receiver_alone_delay"] - case["receiver_delay"] for case in cases]
    shares = [100 * gap / (case["delay"] + case["receiver_delay"]) for gap, case in zip(gaps, cases)]
    return (f"- {analysis['corner']}: {min(gaps):+.2f} to {max(gaps):+.2f} ps "
            f"({min(shares):+.1f} to {max(shares):+.1f} % of the two stages)")


def write_report(path, run, study, analyses, tally, check_gap):
    extended = {analysis["corner"]: analysis["extended"] for analysis in analyses}
    checks = sum(entry["decks"] for (_, stage), entry in tally.items() if stage == "check")
    slews = ", ".join(f"{slew:g}" for slew in study.slews[:-1]) + f" or {study.slews[-1]:g}"
    spec = study.corners["tt"]
    lines = [
        f"# Pin capacitance conventions against receivers in a path, run {run}",
        "",
        f"Written by `tools/capacitance_study.py` in the run named `{run}`, from the ngspice decks and results "
        "under `build/capacitance`. Every figure below comes from that run.",
        "",
        "## Method",
        "",
        "We load a driver (INVx1_ASAP7_75t_R, or NAND3xp33_ASAP7_75t_R with B = C = 1, switching A) with "
        f"k = {FANOUTS[0]} to {FANOUTS[-1]} receivers of one kind on one pin, with no wire between them. The "
        f"driver's input is an ideal ramp of {slews} ps slew. The lumped loads that give the same driver delay "
        "(C_delay) and the same output transition (C_slew) are found by inverting a monotone cubic fit (PCHIP) of "
        f"the same driver on a lumped load swept from {SWEEP_FF[0]:g} to {SWEEP_FF[-1]:g} fF in "
        f"{SWEEP_FF[1] - SWEEP_FF[0]:g} fF steps, and a target outside the sweep stops the run. Each receiver pin "
        "is then simulated alone on an ideal ramp of the driver's output transition in that path, with its own "
        "output load, and the charge of its input source is read over three windows.",
        "",
        "| convention | charge window | divided by |",
        "|---|---|---|",
        "| 1 (`capacitance`) | ramp start to the end of the hold | vdd |",
        f"| 2 | input {100 * spec.lower:g} % to {100 * spec.upper:g} % | {spec.upper - spec.lower:g} vdd |",
        f"| 3 (`rise_capacitance`, `fall_capacitance`) | ramp start to input {100 * spec.delay:g} % "
        f"| {spec.delay:g} vdd |",
        "",
        "Library values are each convention at the nine table points, pooled over the side states (both XOR2xp5 "
        "states go into one pin), as the mean and the max. The \"if OpenSTA used\" figures put k times a library "
        "value on the driver's lumped delay and transition curves, which stand in for its table. The edge in every "
        "table is the receiver's input edge. Every deck runs one input edge from the DC operating point with a "
        f"maximum step of {STEP_PS:g} ps. The hold starts at {FIRST_HOLD_PS:g} ps and doubles, at most "
        f"{HOLD_DOUBLINGS} times, until every output is within {100 * SETTLE:g} % of a rail. Each ngspice run has "
        "one thread. A failed measure, an ngspice error or an unsettled output stops the run.",
        "",
        f"As a check, {checks} lumped decks at k times C_delay, drawn with seed {study.seed} from the path cases, "
        f"reproduced the path's driver delay within {1000 * check_gap:.2f} fs. The table below counts the decks "
        "of each corner. Each receiver's output carries the receiver load given there.",
        "",
    ]
    lines += count_table(study, tally)
    lines += [
        "",
        "## Summary",
        "",
        "Each cell gives the mean of the receiver's own convention at the path's slew over C_delay/k, with the "
        "range over drivers, input slews, k and receiver loads, and the rms of the ratio's distance from 1.",
        "",
    ]
    lines += summary_table(analyses)
    lines += [
        "",
        "## Driver and next stage if OpenSTA used each library value",
        "",
        "Errors are the library prediction minus ngspice, so a positive value is pessimistic. The change from "
        "today is against convention 1's mean. \"Next stage from slew\" is the receiver's ramp delay at the "
        "library's slew minus the same at the path's slew. It is read linearly between the receiver's ramp decks "
        "at the table slews and the path's slew, and the line is extended below the fastest of them in "
        + ", ".join(f"{count} of {total} readings at {corner}" + (f" (down to {lowest:.2f} ps)" if count else "")
                    for corner, (count, total, lowest) in extended.items())
        + ". \"Two stages\" adds the driver error and the next-stage error against the receiver's delay inside the "
        "path, as a share of both delays.",
        "",
    ]
    lines += error_table(analyses)
    lines += [
        "",
        "A receiver on an ideal ramp of the path's slew differs from the same receiver driven inside the path by "
        "the following, whatever the pin capacitance:",
        "",
    ]
    lines += [shape_line(analysis) for analysis in analyses]
    titles = {"tt": "tt", "ff": "ff", "ss": "ss (INVx1 driver, one receiver load)"}
    for analysis in analyses:
        lines += ["", f"## Ratios at matched slew, {titles[analysis['corner']]}", "",
                  "Cells give the mean with the range in brackets.", ""]
        lines += ratio_table(analysis)
    lines += ["", "## Library values at tt (fF)", ""]
    lines += library_table(next(analysis for analysis in analyses if analysis["corner"] == "tt"))
    lines += [
        "",
        "## Not run",
        "",
        "- AOI22xp5 or any other cell as a driver.",
        "- ss with the NAND3xp33 driver or the second receiver load.",
        "- Other side states (for example AOI22xp5 with B1 = B2 = 0) and k above 4.",
        "- Wire RC between the cells.",
        "- OpenSTA itself. Its figures here are read from the lumped curves.",
        "- Min paths and the lower end of a capacitance range.",
        "",
    ]
    path.write_text("\n".join(lines))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Pin capacitance conventions against receivers in a path")
    parser.add_argument("--run", required=True, help="name of the run, printed in the report")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        study = Study(validation.validate(configuration.load(CONFIG)))
        tally, analyses = {}, []
        for corner in CORNERS:
            stages = measure(study, corner, arguments.jobs, tally)
            analyses.append(analyse(study, corner, stages))
        cases = [case for analysis in analyses for case in analysis["cases"]]
        check_gap = check_inversion(study, cases, arguments.jobs, tally)
        write_report(arguments.report, arguments.run, study, analyses, tally, check_gap)
    except (StudyError, configuration.ConfigError, kit.KitError) as error:
        sys.exit(f"capacitance study: {error}")
    print(f"wrote {relative(arguments.report)}", file=sys.stderr)


if __name__ == "__main__":
    main()
