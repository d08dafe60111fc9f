import concurrent.futures
import json
import math
import multiprocessing
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import files, gates, header, intervals, kit, montecarlo, netlist, ngspice, runner, sigmagates
from .decks import ENVIRONMENT, _number

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "paths.tcl"
EDGE = {"^": "rise", "v": "fall"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
QUANTILE_LINE = re.compile(rf"^irva quantile ({NUMBER})$")
PATH_LINE = re.compile(rf"^irva path (rise|fall) (\d+) (\S+) ([\^v]) ({NUMBER})$")
POINT_LINE = re.compile(rf"^irva point (rise|fall) (\d+) (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER})$")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
CASE_KEYS = ("netlist", "top", "input", "loads_ff", "constants")
SIGMA_ROW = "miss:path-sigma-"


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: tuple          # (pin, net) pairs


@dataclass(frozen=True)
class Design:
    top: str
    inputs: tuple
    outputs: tuple
    instances: tuple
    source: str


@dataclass(frozen=True)
class PathEnd:
    launch: str
    index: int
    end: str
    edge: str
    arrival_ps: float
    points: tuple        # (pin, arrival_ps, rise slew_ps, fall slew_ps) from the start
    with_sigma_ps: float  # arrival that OpenSTA reports in POCV mode, mean plus its quantile times sigma
    sigma_ps: float


# NETLIST

def _statements(text):
    """Statements of a structural Verilog file, each with the line it starts on."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    line, start, out = 1, 1, []
    current = ""
    for character in text:
        if not current.strip():
            start = line
        if character == "\n":
            line += 1
        if character == ";":
            out.append((start, " ".join(current.split())))
            current = ""
        else:
            current += character
    rest = " ".join(current.split())
    if rest and rest != "endmodule":
        out.append((start, rest))
    return out


def read_verilog(path, top):
    """A flat structural netlist of library cells, with named pin connections only."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: netlist not found")
    inputs, outputs, instances, found = [], [], [], False
    for line, statement in _statements(path.read_text()):
        where = f"{path}:{line}"
        words = statement.split(None, 1)
        if not words:
            continue
        if words[0] == "endmodule":
            continue
        if words[0] == "module":
            match = re.fullmatch(r"module (\w+) ?\((.*)\)", statement)
            if not match:
                raise PathError(f"{where}: cannot read the module line")
            if match.group(1) == top:
                found = True
            continue
        if words[0] in ("input", "output"):
            names = [name.strip() for name in words[1].split(",")] if len(words) > 1 else []
            for name in names:
                if not NAME.match(name):
                    raise PathError(f"{where}: port {name!r} is not a plain scalar name")
            (inputs if words[0] == "input" else outputs).extend(names)
            continue
        if words[0] == "wire":
            continue
        match = re.fullmatch(r"(\w+) (\w+) ?\((.*)\)", statement)
        if not match:
            raise PathError(f"{where}: cannot read statement {statement!r}")
        cell, name, body = match.groups()
        pins = []
        for connection in body.split(","):
            pin_match = re.fullmatch(r"\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*", connection)
            if not pin_match:
                raise PathError(f"{where}: instance {name} connection {connection.strip()!r} is not .PIN(net)")
            pins.append(pin_match.groups())
        instances.append(Instance(cell, name, tuple(pins)))
    if not found:
        raise PathError(f"{path}: no module {top}")
    if not instances:
        raise PathError(f"{path}: module {top} has no instances")
    return Design(top, tuple(inputs), tuple(outputs), tuple(instances), str(path))


# OPENSTA

def plan_text(libraries, netlist_path, design, settings):
    libraries = [Path(library).resolve() for library in libraries]
    for item in libraries + [Path(netlist_path).resolve()]:
        if re.search(r"[{}\s]", str(item)):
            raise PathError(f"path {item} cannot be passed to Tcl")
    cases = " ".join(f"{{{port} {level}}}" for port, level in settings["constants"])
    loads = " ".join(f"{{{port} {load!r}}}" for port, load in settings["loads"])
    return ("set liberty_files {" + " ".join(f"{{{library}}}" for library in libraries) + "}\n"
            f"set netlist_file {{{Path(netlist_path).resolve()}}}\n"
            f"set top_module {design.top}\n"
            f"set input_port {settings['input']}\n"
            f"set slew {settings['slew_ps']!r}\n"
            f"set loads {{{loads}}}\n"
            f"set cases {{{cases}}}\n"
            f"set path_count {settings['path_count']}\n")


def run_sta(libraries, netlist_path, design, settings):
    """OpenSTA's output for the design on one or more Liberty files."""
    with tempfile.TemporaryDirectory(prefix="irva-paths-") as folder:
        plan = Path(folder) / "plan.tcl"
        plan.write_text(plan_text(libraries, netlist_path, design, settings))
        try:
            result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                                    env={**os.environ, "IRVA_PATH_PLAN": str(plan)}, cwd=folder,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise PathError(f"cannot run sta ({error})") from error
    if result.returncode != 0:
        raise PathError(f"sta ended with status {result.returncode}: {result.stdout.strip()[-400:]}")
    return result.stdout


def parse_sta(text, source):
    """Path ends with their points; any other line, a warning, or a missing end line fails."""
    ends, points, done, quantile = {}, {}, False, None
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        line = line.strip()
        if not line:
            continue
        if done:
            raise PathError(f"{where}: output after the end line: {line}")
        if line == "irva done":
            done = True
            continue
        match = QUANTILE_LINE.match(line)
        if match:
            quantile = float(match.group(1))
            if not math.isfinite(quantile) or quantile <= 0:
                raise PathError(f"{where}: POCV quantile {quantile} is not positive")
            continue
        match = PATH_LINE.match(line)
        if match:
            launch, index, end, edge, seconds = match.groups()
            arrival = float(seconds) * 1e12
            if not math.isfinite(arrival) or arrival <= 0:
                raise PathError(f"{where}: arrival {seconds} is not a positive time")
            ends[(launch, int(index))] = (end, EDGE[edge], arrival)  # POCV arrival
            continue
        match = POINT_LINE.match(line)
        if match:
            launch, index, pin, arrival, slew_rise, slew_fall = match.groups()
            points.setdefault((launch, int(index)), []).append((pin, float(arrival), float(slew_rise),
                                                                float(slew_fall)))
            continue
        raise PathError(f"{where}: unexpected OpenSTA output: {line}")
    if not done:
        raise PathError(f"{source}: OpenSTA output ends before 'irva done'")
    if quantile is None:
        raise PathError(f"{source}: no POCV quantile line")
    out = []
    for launch in ("rise", "fall"):
        if not any(key[0] == launch for key in ends):
            raise PathError(f"{source}: no path launched by a {launch} input")
    for (launch, index), (end, edge, arrival) in sorted(ends.items()):
        found = points.get((launch, index))
        if not found:
            raise PathError(f"{source}: path {launch} {index} has no points")
        if found[-1][0] != end:
            raise PathError(f"{source}: path {launch} {index} ends at {found[-1][0]}, reported {end}")
        mean = found[-1][1]
        if not math.isfinite(mean) or mean <= 0 or mean > arrival + 1e-3:
            raise PathError(f"{source}: path {launch} {index} arrives at {mean} ps, beyond its arrival with sigma "
                            f"{arrival} ps")
        out.append(PathEnd(launch, index, end, edge, mean, tuple(found), arrival, (arrival - mean) / quantile))
    return out


# NGSPICE

def _node(net):
    if not NAME.match(net):
        raise PathError(f"net {net!r} is not a plain name")
    return net


def cells_of(config, design):
    """The kit netlist of every cell kind that the design instantiates."""
    cells = {}
    for instance in design.instances:
        if instance.cell not in cells:
            try:
                base, flavour = kit.split_name(instance.cell)
                cells[instance.cell] = netlist.read_cell(config, base, flavour)
            except kit.KitError as error:
                raise PathError(f"{design.source}: instance {instance.name}: {error}") from error
    return cells


def deck(config, design, corner_name, ends, settings, hold_ps, step_ps, draws=None, label="no shift"):
    """One transient with the input up at t1 and down at t2, measuring every path end of both launches.
    draws maps (instance, transistor) to a standard normal number that the deck turns into volts."""
    draws = draws or {}
    corner = config.corner(corner_name)
    cells = cells_of(config, design)
    thresholds = header.kit_header(config, sorted(cells), corner_name).thresholds()
    flavours = {cell.flavour for cell in cells.values()}
    if draws and len(flavours) != 1:
        raise PathError(f"{design.source}: drawn thresholds need one flavour, not {sorted(flavours)}")
    ramp = thresholds.ramp_ps(settings["slew_ps"])
    t1 = config.number("window.delay_before_ps")
    t2 = t1 + ramp + hold_ps
    t3 = t2 + ramp + hold_ps
    instances, draw_lines = [], []
    for instance in design.instances:
        cell = cells[instance.cell]
        connected = dict(instance.pins)
        unknown = set(connected) - set(cell.ports)
        if unknown:
            raise PathError(f"{design.source}: instance {instance.name} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for port in cell.ports:
            if port in ("VDD", "VSS"):
                nodes.append(port)
            elif port in connected:
                nodes.append(_node(connected[port]))
            else:
                raise PathError(f"{design.source}: instance {instance.name} leaves pin {port} open")
        drawn = []
        for transistor in cell.transistors:
            if (instance.name, transistor.name) in draws:
                drawn.append((transistor.parameter, f"{instance.name}_{transistor.name}".lower()))
                draw_lines.append({"name": f"{instance.name}_{transistor.name}".lower(),
                                   "z": _number(draws[(instance.name, transistor.name)]),
                                   "length": transistor.length_text, "nfins": "+".join(transistor.nfin_texts)})
        instances.append({"name": instance.name, "nodes": nodes, "cell": cell.name, "draws": drawn})
    if len(draw_lines) != len(draws):
        raise PathError(f"{design.top}: {len(draws) - len(draw_lines)} drawn transistors are not in the netlist")
    measures = []
    for end in ends:
        after, settled_at = ("t1", "t2") if end.launch == "rise" else ("t2", "t3")
        measures.append({"name": measure_name(end), "launch": end.launch, "edge": end.edge, "end": _node(end.end),
                         "after": after, "settled_at": settled_at,
                         "input_mid": _number((thresholds.input_rise if end.launch == "rise"
                                               else thresholds.input_fall) / 100.0),
                         "output_mid": _number((thresholds.output_rise if end.edge == "rise"
                                                else thresholds.output_fall) / 100.0)})
    model, osdi = kit.model_file(config, corner_name), kit.osdi_file(config)
    return ENVIRONMENT.get_template("path.sp.j2").render(
        title=f"{design.top} {corner_name} path, slew {settings['slew_ps']:g} ps, {label}",
        simulator=ngspice.version(),
        spiceinit=ngspice.spiceinit(osdi).strip().replace("\n", "; "),
        hashes=[("model", kit.file_hash(model)), ("osdi", kit.file_hash(osdi)),
                ("ngspice", kit.file_hash(ngspice.binary()))],
        model=model, temperature=_number(corner["temperature"]), vdd=_number(corner["vdd"]),
        subcircuits=[cells[name].instrumented_text.rstrip() for name in sorted(cells)],
        top=design.top, instances=instances,
        cases=[(_node(port), level) for port, level in settings["constants"]],
        input=_node(settings["input"]), slew_ps=_number(settings["slew_ps"]),
        loads=[(_node(port), _number(load)) for port, load in settings["loads"]],
        t1_ps=_number(t1), t2_ps=_number(t2), t3_ps=_number(t3), ramp_ps=_number(ramp),
        step_ps=_number(step_ps), stop_ps=_number(t3 + 2 * step_ps), measures=measures, draws=draw_lines,
        sigma0=_number(config.sigma0_volts(flavours.pop()) if draws else 0.0),
        lmin=_number(config.number("grid.lmin_nm") * 1e-9))


def measure_name(end):
    return f"arrival_{end.launch}_{end.index}"


def simulate(config, design, corner_name, ends, settings, draws=None, label="no shift"):
    """ngspice arrival of every path end in ps, from the cache where the deck ran before, and whether the
    deck was cached."""
    osdi = kit.osdi_file(config)
    ignored = tuple(config.texts("ngspice.ignored_model_parameters"))
    expected = [measure_name(end) for end in ends] + [f"final_{measure_name(end)}" for end in ends]
    hold = settings["first_hold_ps"]
    step = config.number("window.max_step_ps")
    vdd = config.corner(corner_name)["vdd"]
    limit = config.number("window.settle_pct") / 100.0 * vdd
    folder = runner.BUILD / "runs" / f"p{os.getpid()}" / "paths"
    reasons = []
    for _ in range(config.count("window.window_doublings") + 1):
        text = deck(config, design, corner_name, ends, settings, hold, step, draws, label)
        key = runner.digest(text)
        try:
            entry = runner.cache_read(key, expected, ignored)
        except runner.BadEntry:
            entry = None
        if entry is not None:
            values = entry["values"]
        else:
            try:
                values, warnings, seconds = runner.run_ngspice(text, folder, osdi, expected, ignored)
            except runner.MeasureFailed as error:
                reasons.append(f"hold {hold:g} ps: {error}")
                hold *= 2.0
                continue
            except runner.SimulationError as error:
                raise PathError(f"{design.top} {corner_name}: ngspice failed on {folder}/deck.sp: {error}") from None
            unsettled = [end for end in ends
                         if abs(values[f"final_{measure_name(end)}"] - (vdd if end.edge == "rise" else 0.0)) > limit]
            if unsettled:
                reasons.append(f"hold {hold:g} ps: {unsettled[0].end} not settled")
                hold *= 2.0
                continue
            runner.cache_write(key, runner.cache_entry(key, f"{design.top} {corner_name} path", values, warnings,
                                                       seconds))
        return {(end.launch, end.index): values[measure_name(end)] * 1e12 for end in ends}, entry is not None
    raise PathError(f"{design.top} {corner_name}: measure failed after the window doublings "
                    f"({'; '.join(reasons)}); deck in {folder}/deck.sp")


# CASES

def settings_of(config):
    """Every path case of [paths] in the order written, each with the shared settings."""
    shared = {"slew_ps": config.number("paths.slew_ps"), "path_count": config.count("paths.path_count"),
              "limit_pct": config.number("paths.limit_pct"), "first_hold_ps": config.number("paths.first_hold_ps")}
    for key, value in shared.items():
        if value <= 0:
            raise PathError(f"{config.source}: 'paths.{key}' must be positive, not {value!r}")
    table = config.value("paths.cases", dict)
    if not table:
        raise PathError(f"{config.source}: 'paths.cases' holds no case")
    cases = []
    for name, entry in table.items():
        key = f"paths.cases.{name}"
        if not NAME.match(name):
            raise PathError(f"{config.source}: case name '{key}' is not a plain name")
        if not isinstance(entry, dict):
            raise PathError(f"{config.source}: '{key}' is not a table")
        unknown = sorted(set(entry) - set(CASE_KEYS))
        if unknown:
            raise PathError(f"{config.source}: unknown key '{key}.{unknown[0]}' (a case holds {', '.join(CASE_KEYS)})")
        ports = {}
        for part in ("loads_ff", "constants"):
            values = config.value(f"{key}.{part}", dict)
            for port in values:
                if not NAME.match(port):
                    raise PathError(f"{config.source}: port '{key}.{part}.{port}' is not a plain name")
            ports[part] = {port: config.number(f"{key}.{part}.{port}") for port in values}
        for port, load in ports["loads_ff"].items():
            if load < 0:
                raise PathError(f"{config.source}: '{key}.loads_ff.{port}' must not be negative, not {load!r}")
        for port, level in ports["constants"].items():
            if level not in (0, 1):
                raise PathError(f"{config.source}: '{key}.constants.{port}' must be 0 or 1, not {level!r}")
        cases.append(shared | {"name": name, "key": key, "source": config.source,
                               "netlist": config.text(f"{key}.netlist"), "top": config.text(f"{key}.top"),
                               "input": config.text(f"{key}.input"),
                               "loads": sorted(ports["loads_ff"].items()),
                               "constants": sorted((port, int(level)) for port, level in ports["constants"].items())})
    return cases


def design_of(case):
    """The case's netlist, with its input, constants and loads held against the ports."""
    design = read_verilog(case["netlist"], case["top"])
    where, key = case["source"], case["key"]
    if case["input"] not in design.inputs:
        raise PathError(f"{where}: '{key}.input' is {case['input']}, which is no input of {design.source}")
    held = {port for port, _ in case["constants"]}
    for port in sorted(held):
        if port not in design.inputs or port == case["input"]:
            raise PathError(f"{where}: '{key}.constants.{port}' is no side input of {design.source}")
    for port in design.inputs:
        if port != case["input"] and port not in held:
            raise PathError(f"{where}: input {port} of {design.source} is neither '{key}.input' nor held in "
                            f"'{key}.constants'")
    loaded = {port for port, _ in case["loads"]}
    for port in sorted(loaded - set(design.outputs)):
        raise PathError(f"{where}: '{key}.loads_ff.{port}' is no output of {design.source}")
    for port in design.outputs:
        if port not in loaded:
            raise PathError(f"{where}: output {port} of {design.source} has no load in '{key}.loads_ff'")
    return design


def check_ends(ends, design, source):
    """Exactly one path to every output of the design from each launch edge."""
    for launch in ("rise", "fall"):
        found = [end.end for end in ends if end.launch == launch]
        for end in found:
            if end not in design.outputs:
                raise PathError(f"{source}: the {launch} launch ends at {end}, which is no output of {design.top}")
            if found.count(end) > 1:
                raise PathError(f"{source}: the {launch} launch reaches {end} more than once")
        missing = [port for port in design.outputs if port not in found]
        if missing:
            raise PathError(f"{source}: no {launch}-launched path to {', '.join(missing)} "
                            f"(paths.path_count is the most ends a launch)")


def timed_ends(case, libraries):
    design = design_of(case)
    source = f"sta {case['name']} on {', '.join(Path(library).name for library in libraries)}"
    ends = parse_sta(run_sta(libraries, case["netlist"], design, case), source)
    check_ends(ends, design, source)
    return design, ends


# COMPARISON

def compare(case, ends, simulated, limit_pct):
    """Every path end of a case beside its ngspice arrival, and the worst of them."""
    rows = []
    for end in ends:
        key = (end.launch, end.index)
        if key not in simulated:
            raise PathError(f"{case}: no ngspice arrival for the {end.launch} launch to {end.end}")
        spice = simulated[key]
        if not math.isfinite(spice) or spice <= 0:
            raise PathError(f"{case}: ngspice arrival {spice} of the {end.launch} launch to {end.end} is not a "
                            f"positive time")
        error = 100.0 * (end.arrival_ps - spice) / spice
        rows.append({"case": case, "launch": end.launch, "index": end.index, "end": end.end, "edge": end.edge,
                     "stages": sum(1 for point in end.points if "/" in point[0]) // 2,
                     "sta_ps": end.arrival_ps, "ngspice_ps": spice, "error_pct": error,
                     "passes": abs(error) <= limit_pct})
    return rows, worst_of(rows)


def worst_of(rows):
    """The row of the largest |error|; the first of equal ones."""
    if not rows:
        raise PathError("no path to compare")
    return max(rows, key=lambda row: abs(row["error_pct"]))


def describe(row, corner):
    return (f"{row['case']} {corner} {row['launch']} launch to {row['end']} ({row['edge']}): OpenSTA "
            f"{row['sta_ps']:.2f} ps, ngspice {row['ngspice_ps']:.2f} ps, {row['error_pct']:+.2f} %")


def check(config, corner_name, libraries):
    """Every case at one corner, every end of both launches."""
    found = []
    for case in settings_of(config):
        design, ends = timed_ends(case, libraries)
        simulated, _ = simulate(config, design, corner_name, ends, case)
        rows, _ = compare(case["name"], ends, simulated, case["limit_pct"])
        found.append((case, rows))
    return corner_report(corner_name, libraries, found, config.number("paths.limit_pct"))


def corner_report(corner_name, libraries, found, limit_pct):
    """Rows of every case at one corner, with the worst of each case and the worst of them all."""
    cases = [{"case": case["name"], "netlist": case["netlist"], "top": case["top"], "worst": worst_of(rows)}
             for case, rows in found]
    rows = [row for _, case_rows in found for row in case_rows]
    return {"corner": corner_name, "libraries": [str(library) for library in libraries], "cases": cases,
            "rows": rows, "worst": worst_of(rows), "limit_pct": limit_pct}


def write_report(report, path):
    files.write_atomic(Path(path), json.dumps(report, indent=1, sort_keys=True))


def paths_report(reports, run):
    """Every end of every case at every corner and launch, OpenSTA beside ngspice."""
    if not reports:
        raise PathError("no corner to report")
    limit = reports[0]["limit_pct"]
    names = list(dict.fromkeys(case["case"] for report in reports for case in report["cases"]))
    lines = [f"# Timed paths of run {run}", "",
             f"Written by `irva paths --report` (`irva/paths.py`) in the run named `{run}`. Each case's netlist is "
             "timed by OpenSTA on the Liberty files below and run in ngspice on the kit's transistors, "
             f"and every end of both launch edges must arrive within {limit:g} % of ngspice. The error is OpenSTA "
             "over ngspice, less one.", "",
             "| corner | libraries |", "|---|---|"]
    for report in reports:
        lines.append(f"| {report['corner']} | {', '.join(f'`{library}`' for library in report['libraries'])} |")
    lines += ["", "## Worst end", "",
              "| case | corner | launch | end | edge | sta_ps | ngspice_ps | error_pct | within |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        for report in reports:
            for case in report["cases"]:
                if case["case"] == name:
                    lines.append(_report_line(case["worst"], report["corner"]))
    lines += ["", "## Every end", "",
              "| case | corner | launch | end | edge | stages | sta_ps | ngspice_ps | error_pct | within |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        for report in reports:
            for row in sorted((row for row in report["rows"] if row["case"] == name),
                              key=lambda row: (row["launch"], row["end"])):
                lines.append(_report_line(row, report["corner"], stages=True))
    misses = [(report["corner"], row) for report in reports for row in report["rows"] if not row["passes"]]
    lines += ["", f"{len(misses)} of {sum(len(report['rows']) for report in reports)} ends miss {limit:g} %."
              if misses else f"Every end is within {limit:g} %.", ""]
    return "\n".join(lines)


def _report_line(row, corner, stages=False):
    return (f"| {row['case']} | {corner} | {row['launch']} | {row['end']} | {row['edge']} | "
            + (f"{row['stages']} | " if stages else "")
            + f"{row['sta_ps']:.2f} | {row['ngspice_ps']:.2f} | {row['error_pct']:+.2f} | "
            f"{'yes' if row['passes'] else 'no'} |")


# PATH SIGMA

def sigma_row(end, values, interval):
    """OpenSTA's path sigma beside the Monte Carlo sample of the same path end and its interval."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise PathError(f"the {end.launch} launch to {end.end} has no usable Monte Carlo sample")
    return {"launch": end.launch, "index": end.index, "end": end.end, "edge": end.edge,
            "sta_mean_ps": end.arrival_ps, "sta_sigma_ps": end.sigma_ps,
            "montecarlo_mean_ps": float(values.mean()), "montecarlo_sigma_ps": float(values.std(ddof=1)),
            "interval_ps": [interval.lower, interval.upper],
            "inside": bool(interval.lower <= end.sigma_ps <= interval.upper)}


def _simulate_job(job):
    return simulate(*job)


def case_sigma(config, corner_name, libraries, case, workers):
    """OpenSTA's path sigma of one case beside a Monte Carlo of its whole netlist in ngspice: every transistor of
    every instance drawn by the area law, one deck a sample, and the bootstrap interval of every end."""
    design, ends = timed_ends(case, libraries)
    cells = cells_of(config, design)
    names = [(instance.name, transistor.name) for instance in design.instances
             for transistor in cells[instance.cell].transistors]
    samples = config.count("montecarlo.montecarlo_samples")
    seed = config.count("seed")
    draws = montecarlo.stream(seed, design.top, corner_name, "path", "all_device").standard_normal(
        (samples, len(names)))
    arrivals = {(end.launch, end.index): [] for end in ends}
    cached = 0
    jobs = [(config, design, corner_name, ends, case, dict(zip(names, row)), f"montecarlo all_device {index}")
            for index, row in enumerate(draws)]
    # one folder a worker process, named by its pid; results come back in sample order
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers,
                                                mp_context=multiprocessing.get_context("spawn")) as pool:
        for found, was_cached in pool.map(_simulate_job, jobs):
            cached += was_cached
            for key, value in found.items():
                arrivals[key].append(value)
    level = config.number("montecarlo.confidence")
    resamples = config.count("montecarlo.bootstrap_resamples")
    rows = []
    for end in ends:
        values = np.array(arrivals[(end.launch, end.index)])
        interval = intervals.sigma_interval(values, level, resamples,
                                            sigmagates._seed(seed, design.top, corner_name, end.launch, end.end))
        rows.append(sigma_row(end, values, interval))
    return {"case": case["name"], "netlist": case["netlist"], "transistors": len(names), "decks": samples,
            "cached": cached, "rows": sorted(rows, key=lambda row: (row["launch"], row["end"]))}


def path_sigma(config, corner_name, libraries, run, workers):
    cases = [case_sigma(config, corner_name, libraries, case, workers) for case in settings_of(config)]
    return {"run": run, "corner": corner_name, "libraries": [str(library) for library in libraries],
            "samples": config.count("montecarlo.montecarlo_samples"), "level": config.number("montecarlo.confidence"),
            "cases": cases}


def sigma_key(case, row):
    return f"{SIGMA_ROW}{case}-{row['launch']}-{row['end']}"


def sigma_reason(result, row):
    return (f"OpenSTA's path sigma {row['sta_sigma_ps']:.3f} ps at {result['corner']} lies outside the Monte Carlo "
            f"interval [{row['interval_ps'][0]:.3f}, {row['interval_ps'][1]:.3f}] ps (sigma "
            f"{row['montecarlo_sigma_ps']:.3f} ps, {result['samples']} samples, every device drawn) in run "
            f"{result['run']}")


def sigma_pending(result, pending):
    """Ends outside their interval with no row on the pending list, and path-sigma rows that no such end needs."""
    outside = [(sigma_key(case["case"], row), row) for case in result["cases"] for row in case["rows"]
               if not row["inside"]]
    unlisted = [(key, row) for key, row in outside if not gates.listed(pending, key)]
    needed = {key for key, _ in outside}
    remove = [key for key in pending
              if key.startswith(SIGMA_ROW) and not any(gates.listed({key: ""}, found) for found in needed)]
    return unlisted, remove


def sigma_report(result):
    names = ", ".join(f"`{case['netlist']}`" for case in result["cases"])
    lines = [f"# Path sigma of run {result['run']}", "",
             f"Written by `irva path-sigma` (`irva/paths.py`) in the run named `{result['run']}`. The cases {names} "
             f"at corner {result['corner']}: OpenSTA's path sigma in POCV mode, combined from the `ocv_sigma` tables "
             f"of {', '.join(f'`{Path(library).name}`' for library in result['libraries'])}, beside a Monte Carlo "
             f"of each whole netlist in ngspice with every transistor drawn by the area law, {result['samples']} "
             f"samples of one deck each, and the studentized bootstrap interval of the Monte Carlo sigma at "
             f"{100 * result['level']:g} %. An end outside its interval stands on `signoff/pending` as "
             f"`{SIGMA_ROW}CASE-LAUNCH-END`.", "",
             "| case | transistors | decks | cached |", "|---|---|---|---|"]
    for case in result["cases"]:
        lines.append(f"| {case['case']} | {case['transistors']} | {case['decks']} | {case['cached']} |")
    lines += ["", "| case | launch | end | edge | sta_mean_ps | sta_sigma_ps | montecarlo_mean_ps | "
              "montecarlo_sigma_ps | interval_ps | inside |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for case in result["cases"]:
        for row in case["rows"]:
            lines.append(f"| {case['case']} | {row['launch']} | {row['end']} | {row['edge']} | "
                         f"{row['sta_mean_ps']:.2f} | {row['sta_sigma_ps']:.3f} | {row['montecarlo_mean_ps']:.2f} | "
                         f"{row['montecarlo_sigma_ps']:.3f} | [{row['interval_ps'][0]:.3f}, "
                         f"{row['interval_ps'][1]:.3f}] | {'yes' if row['inside'] else 'no'} |")
    lines.append("")
    return "\n".join(lines)
