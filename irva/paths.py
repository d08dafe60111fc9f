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

from . import files, header, intervals, kit, montecarlo, netlist, ngspice, runner, sigmagates
from .decks import ENVIRONMENT, _number

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "paths.tcl"
EDGE = {"^": "rise", "v": "fall"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
QUANTILE_LINE = re.compile(rf"^irva quantile ({NUMBER})$")
PATH_LINE = re.compile(rf"^irva path (rise|fall) (\d+) (\S+) ([\^v]) ({NUMBER})$")
POINT_LINE = re.compile(rf"^irva point (rise|fall) (\d+) (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER})$")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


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
    cases = " ".join(f"{{{port} {level}}}" for port, level in settings["cases"])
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
        cases=[(_node(port), level) for port, level in settings["cases"]],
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


# COMPARISON

def compare(ends, simulated, limit_pct):
    """Every path end beside its ngspice arrival; the worst is the largest |error| in percent."""
    rows = []
    for end in ends:
        key = (end.launch, end.index)
        if key not in simulated:
            raise PathError(f"no ngspice arrival for the {end.launch} path {end.index} to {end.end}")
        spice = simulated[key]
        if not math.isfinite(spice) or spice <= 0:
            raise PathError(f"ngspice arrival {spice} of the {end.launch} path {end.index} is not a positive time")
        error = 100.0 * (end.arrival_ps - spice) / spice
        rows.append({"launch": end.launch, "index": end.index, "end": end.end, "edge": end.edge,
                     "stages": sum(1 for point in end.points if "/" in point[0]) // 2,
                     "sta_ps": end.arrival_ps, "ngspice_ps": spice, "error_pct": error,
                     "passes": abs(error) <= limit_pct})
    if not rows:
        raise PathError("no path to compare")
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    return rows, worst


def describe(row, corner):
    return (f"{corner} {row['launch']} launch, path {row['index']} to {row['end']} ({row['edge']}): OpenSTA "
            f"{row['sta_ps']:.2f} ps, ngspice {row['ngspice_ps']:.2f} ps, {row['error_pct']:+.2f} %")


def settings_of(config):
    loads = config.value("paths.loads_ff", dict)
    cases = config.value("paths.cases", dict)
    for table, name in ((loads, "paths.loads_ff"), (cases, "paths.cases")):
        for port, value in table.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise PathError(f"{config.source}: {name}.{port} must be a number, not {value!r}")
    for port, level in cases.items():
        if level not in (0, 1):
            raise PathError(f"{config.source}: paths.cases.{port} must be 0 or 1, not {level!r}")
    return {"netlist": config.text("paths.netlist"), "top": config.text("paths.top"),
            "input": config.text("paths.input"), "slew_ps": config.number("paths.slew_ps"),
            "loads": sorted(loads.items()), "cases": sorted(cases.items()),
            "path_count": config.count("paths.path_count"), "limit_pct": config.number("paths.limit_pct"),
            "first_hold_ps": config.number("paths.first_hold_ps")}


def check(config, corner_name, library):
    settings = settings_of(config)
    design = read_verilog(settings["netlist"], settings["top"])
    ends = parse_sta(run_sta([library], settings["netlist"], design, settings), f"sta {library}")
    simulated, _ = simulate(config, design, corner_name, ends, settings)
    rows, worst = compare(ends, simulated, settings["limit_pct"])
    return {"corner": corner_name, "library": str(library), "netlist": settings["netlist"], "rows": rows,
            "worst": worst, "limit_pct": settings["limit_pct"]}


def write_report(report, path):
    files.write_atomic(Path(path), json.dumps(report, indent=1, sort_keys=True))


# PATH SIGMA

def sigma_row(end, values, interval):
    """OpenSTA's path sigma beside the Monte Carlo sample of the same path end and its interval."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise PathError(f"the {end.launch} path {end.index} has no usable Monte Carlo sample")
    return {"launch": end.launch, "index": end.index, "end": end.end, "edge": end.edge,
            "sta_mean_ps": end.arrival_ps, "sta_sigma_ps": end.sigma_ps,
            "montecarlo_mean_ps": float(values.mean()), "montecarlo_sigma_ps": float(values.std(ddof=1)),
            "interval_ps": [interval.lower, interval.upper],
            "inside": bool(interval.lower <= end.sigma_ps <= interval.upper)}


def _simulate_job(job):
    return simulate(*job)


def path_sigma(config, corner_name, library, run, workers):
    """OpenSTA's path sigma from the ocv_sigma tables beside a Monte Carlo of the whole chain in ngspice: every
    transistor of every instance drawn by the area law, one deck a sample, and the bootstrap interval."""
    settings = settings_of(config)
    design = read_verilog(settings["netlist"], settings["top"])
    ends = parse_sta(run_sta([library], settings["netlist"], design, settings), f"sta {library}")
    cells = cells_of(config, design)
    names = [(instance.name, transistor.name) for instance in design.instances
             for transistor in cells[instance.cell].transistors]
    samples = config.count("montecarlo.montecarlo_samples")
    seed = config.count("seed")
    draws = montecarlo.stream(seed, design.top, corner_name, "path", "all_device").standard_normal(
        (samples, len(names)))
    arrivals = {(end.launch, end.index): [] for end in ends}
    cached = 0
    jobs = [(config, design, corner_name, ends, settings, dict(zip(names, row)), f"montecarlo all_device {index}")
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
                                            sigmagates._seed(seed, design.top, corner_name, end.launch, str(end.index)))
        rows.append(sigma_row(end, values, interval))
    return {"run": run, "corner": corner_name, "library": str(library), "samples": samples,
            "transistors": len(names), "decks": samples, "cached": cached, "level": level, "rows": rows}


def sigma_report(result):
    lines = [f"# Path sigma of run {result['run']}", "",
             f"Written by `irva path-sigma` (`irva/paths.py`) in the run named `{result['run']}`. The chain of "
             "`tests/cases/chain.v` at corner "
             f"{result['corner']}: OpenSTA's path sigma in POCV mode, combined from the `ocv_sigma` tables of "
             f"`{Path(result['library']).name}`, beside a Monte Carlo of the whole chain in ngspice with every one "
             f"of its {result['transistors']} transistors drawn by the area law, {result['samples']} samples of one "
             f"deck each ({result['cached']} served from the cache), and the studentized bootstrap interval of the "
             f"Monte Carlo sigma at {100 * result['level']:g} %. This is a measurement, not a gate.", "",
             "| launch | end | edge | sta_mean_ps | sta_sigma_ps | montecarlo_mean_ps | montecarlo_sigma_ps | "
             "interval_ps | inside |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in result["rows"]:
        lines.append(f"| {row['launch']} | {row['end']} | {row['edge']} | {row['sta_mean_ps']:.2f} | "
                     f"{row['sta_sigma_ps']:.3f} | {row['montecarlo_mean_ps']:.2f} | {row['montecarlo_sigma_ps']:.3f} | "
                     f"[{row['interval_ps'][0]:.3f}, {row['interval_ps'][1]:.3f}] | "
                     f"{'yes' if row['inside'] else 'no'} |")
    lines.append("")
    return "\n".join(lines)
