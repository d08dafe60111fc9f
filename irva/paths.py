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
import sympy
from liberty.types import parse_boolean_function

from . import arcs, files, gates, header, intervals, kit, montecarlo, netlist, ngspice, runner, sigmagates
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

    @property
    def pins(self):
        return tuple(point[0] for point in self.points)


@dataclass(frozen=True)
class Function:
    """The kit's function of a cell's one output."""
    cell: str
    inputs: tuple
    output: str
    expression: object

    def value(self, levels):
        symbols = {pin: sympy.Symbol(pin) for pin in self.inputs}
        return int(arcs._evaluate(self.expression, symbols, levels))


@dataclass(frozen=True)
class Logic:
    """Every net's level before and after each launch edge, and the instance that drives each net."""
    functions: dict      # cell -> Function
    drivers: dict        # net -> Instance
    input: str
    levels: dict         # input level -> {net: level}

    def before(self, launch):
        return self.levels[0 if launch == "rise" else 1]

    def after(self, launch):
        return self.levels[1 if launch == "rise" else 0]


@dataclass(frozen=True)
class Launch:
    """What the deck of one input edge measures."""
    edge: str
    ends: tuple          # (end, edge) of every end that the edge reaches
    nets: tuple          # (net, level after the edge) of every net on a listed path, the input and ends among them


@dataclass(frozen=True)
class Switch:
    """An instance on a switching path with more than one switching input."""
    instance: str
    pin: str
    inputs: tuple        # (pin, net, crossing ps after the input's own) in crossing order


@dataclass(frozen=True)
class Timed:
    """One end of one launch: OpenSTA's path along the switching path and its worst path, both listed."""
    launch: str
    end: str
    path: PathEnd
    worst: PathEnd
    listed: int
    switches: tuple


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
            f"set path_count {settings['path_count']}\n"
            f"set group_count {settings['path_count'] * len(design.outputs)}\n")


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
            if (launch, int(index)) in ends:
                raise PathError(f"{where}: path {launch} {index} is reported twice")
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


def measure_names(launch):
    """Measure names of a launch's deck: the arrival of every end, the last crossing and final level of every
    net. ngspice folds names to lower case, so two nets that differ only in case fail."""
    names, seen = {}, {}
    for kind, nets in (("arrival", [end for end, _ in launch.ends]), ("cross", [net for net, _ in launch.nets]),
                       ("final", [net for net, _ in launch.nets])):
        for net in nets:
            name = f"{kind}_{_node(net).lower()}"
            if name in seen and seen[name] != net:
                raise PathError(f"nets {seen[name]} and {net} have the same name in ngspice")
            seen[name] = net
            names[(kind, net)] = name
    return names


def deck(config, design, corner_name, launch, settings, hold_ps, step_ps, draws=None, label="no shift"):
    """One transient from the DC operating point with the input ramped once at t1, measuring every end and every
    net on a listed path of one launch. draws maps (instance, transistor) to a standard normal number that the
    deck turns into volts."""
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

    names = measure_names(launch)
    middle = {"rise": _number(thresholds.output_rise / 100.0), "fall": _number(thresholds.output_fall / 100.0)}
    input_mid = _number((thresholds.input_rise if launch.edge == "rise" else thresholds.input_fall) / 100.0)
    arrivals = [{"name": names[("arrival", end)], "end": end, "edge": edge, "mid": middle[edge]}
                for end, edge in launch.ends]
    crossings = [{"name": names[("cross", net)], "final": names[("final", net)], "net": net,
                  "mid": input_mid if net == settings["input"] else middle["rise" if level else "fall"]}
                 for net, level in launch.nets]
    model, osdi = kit.model_file(config, corner_name), kit.osdi_file(config)
    return ENVIRONMENT.get_template("path.sp.j2").render(
        title=f"{design.top} {corner_name} path, {launch.edge} launch, slew {settings['slew_ps']:g} ps, {label}",
        simulator=ngspice.version(),
        spiceinit=ngspice.spiceinit(osdi).strip().replace("\n", "; "),
        hashes=[("model", kit.file_hash(model)), ("osdi", kit.file_hash(osdi)),
                ("ngspice", kit.file_hash(ngspice.binary()))],
        model=model, temperature=_number(corner["temperature"]), vdd=_number(corner["vdd"]),
        subcircuits=[cells[name].instrumented_text.rstrip() for name in sorted(cells)],
        top=design.top, instances=instances,
        cases=[(_node(port), level) for port, level in settings["constants"]],
        input=_node(settings["input"]), slew_ps=_number(settings["slew_ps"]), launch=launch.edge,
        start_level="0" if launch.edge == "rise" else "{vdd}", end_level="{vdd}" if launch.edge == "rise" else "0",
        loads=[(_node(port), _number(load)) for port, load in settings["loads"]],
        t1_ps=_number(t1), t2_ps=_number(t2), ramp_ps=_number(ramp),
        step_ps=_number(step_ps), stop_ps=_number(t2 + 2 * step_ps), input_mid=input_mid,
        arrivals=arrivals, crossings=crossings, draws=draw_lines,
        sigma0=_number(config.sigma0_volts(flavours.pop()) if draws else 0.0),
        lmin=_number(config.number("grid.lmin_nm") * 1e-9))


def simulate(config, design, corner_name, launches, settings, draws=None, label="no shift"):
    """ngspice arrival of every end and last crossing of every listed net in ps, keyed by launch and net, from
    the cache where a deck ran before, and how many of the decks were cached. Each launch runs in a deck of its
    own with the same draws."""
    arrivals, crossings, cached = {}, {}, 0
    for launch in launches:
        found, was_cached = simulate_launch(config, design, corner_name, launch, settings, draws, label)
        for (kind, net), value in found.items():
            (arrivals if kind == "arrival" else crossings)[(launch.edge, net)] = value
        cached += was_cached
    return arrivals, crossings, cached


def simulate_launch(config, design, corner_name, launch, settings, draws, label):
    osdi = kit.osdi_file(config)
    ignored = tuple(config.texts("ngspice.ignored_model_parameters"))
    names = measure_names(launch)
    expected = list(names.values())
    hold = settings["first_hold_ps"]
    step = config.number("window.max_step_ps")
    vdd = config.corner(corner_name)["vdd"]
    limit = config.number("window.settle_pct") / 100.0 * vdd
    folder = runner.BUILD / "runs" / f"p{os.getpid()}" / "paths"
    reasons = []
    for _ in range(config.count("window.window_doublings") + 1):
        text = deck(config, design, corner_name, launch, settings, hold, step, draws, label)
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
                raise PathError(f"{design.top} {corner_name} {launch.edge} launch: ngspice failed on "
                                f"{folder}/deck.sp: {error}") from None
            unsettled = [net for net, level in launch.nets
                         if abs(values[names[("final", net)]] - (vdd if level else 0.0)) > limit]
            if unsettled:
                reasons.append(f"hold {hold:g} ps: {unsettled[0]} not settled")
                hold *= 2.0
                continue
            runner.cache_write(key, runner.cache_entry(key, f"{design.top} {corner_name} {launch.edge} path", values,
                                                       warnings, seconds))
        found = {(kind, net): values[name] * 1e12 for (kind, net), name in names.items() if kind != "final"}
        return found, entry is not None
    raise PathError(f"{design.top} {corner_name} {launch.edge} launch: measure failed after the window doublings "
                    f"({'; '.join(reasons)}); deck in {folder}/deck.sp")


# LOGIC

def functions_of(config, design, corner_name):
    """The kit's function of every cell kind that the design instantiates."""
    functions = {}
    for instance in design.instances:
        if instance.cell in functions:
            continue
        try:
            found = arcs.read_arcs(config, instance.cell, corner_name)
        except kit.KitError as error:
            raise PathError(f"{design.source}: instance {instance.name}: {error}") from error
        functions[instance.cell] = Function(instance.cell, tuple(found.inputs), found.output,
                                            parse_boolean_function(found.function))
    return functions


def drivers_of(design, functions):
    """The instance that drives each net; a net driven twice, or a pin that the function does not name, fails."""
    drivers = {}
    for instance in design.instances:
        function = functions[instance.cell]
        pins = dict(instance.pins)
        unknown = sorted(set(pins) - set(function.inputs) - {function.output})
        missing = [pin for pin in function.inputs + (function.output,) if pin not in pins]
        if unknown or missing:
            raise PathError(f"{design.source}: instance {instance.name} of {instance.cell} does not connect "
                            f"{', '.join(missing) or 'none'} and names {', '.join(unknown) or 'no other pin'}")
        net = pins[function.output]
        if net in drivers or net in design.inputs:
            raise PathError(f"{design.source}: net {net} has more than one driver")
        drivers[net] = instance
    return drivers


def levels_of(design, functions, drivers, known):
    """The level of every net from the levels of the ports, each cell evaluated by its kit function."""
    levels = dict(known)
    pending = list(design.instances)
    while pending:
        waiting = []
        for instance in pending:
            function, pins = functions[instance.cell], dict(instance.pins)
            if all(pins[pin] in levels for pin in function.inputs):
                levels[pins[function.output]] = function.value({pin: levels[pins[pin]] for pin in function.inputs})
            else:
                waiting.append(instance)
        if len(waiting) == len(pending):
            names = ", ".join(instance.name for instance in waiting)
            raise PathError(f"{design.source}: instances {names} have an input that no port or cell drives")
        pending = waiting
    return levels


def logic_of(design, functions, constants, input_port):
    """The level of every net with the input low and high; a net whose cone holds only constants keeps its
    level in both."""
    drivers = drivers_of(design, functions)
    levels = {level: levels_of(design, functions, drivers, dict(constants) | {input_port: level})
              for level in (0, 1)}
    return Logic(functions, drivers, input_port, levels)


def net_of(design, pin):
    """The net of a path point: a port's own, or the one that an instance pin connects."""
    if "/" not in pin:
        if pin not in design.inputs and pin not in design.outputs:
            raise PathError(f"{design.source}: OpenSTA names port {pin}, which {design.top} does not have")
        return pin
    name, port = pin.split("/", 1)
    for instance in design.instances:
        if instance.name == name:
            pins = dict(instance.pins)
            if port in pins:
                return pins[port]
    raise PathError(f"{design.source}: OpenSTA names pin {pin}, which {design.top} does not have")


def launches_of(design, ends, logic, source):
    """The ends and listed nets of each launch, with the level that the cells' functions give each of them after
    the edge. An end whose level does not change, or changes against OpenSTA's edge, fails."""
    launches = []
    for edge in ("rise", "fall"):
        before, after = logic.before(edge), logic.after(edge)
        reached, nets = {}, {}
        for path in ends:
            if path.launch != edge:
                continue
            if before[path.end] == after[path.end]:
                raise PathError(f"{source}: the {edge} launch leaves {path.end} at {after[path.end]}, yet OpenSTA "
                                f"times path {edge} {path.index} to it")
            if path.edge != ("rise" if after[path.end] else "fall"):
                raise PathError(f"{source}: OpenSTA's path {edge} {path.index} ends in a {path.edge} at "
                                f"{path.end}, but the cells' functions take it to {after[path.end]}")
            reached[path.end] = path.edge
            for pin in path.pins:
                net = net_of(design, pin)
                nets[net] = after[net]
        launches.append(Launch(edge, tuple(sorted(reached.items())), tuple(sorted(nets.items()))))
    return launches


# SWITCHING PATHS

def route(pins):
    """A path named by its port and the input pin of every instance on it."""
    return " > ".join([pins[0], *pins[1:-1:2], pins[-1]])


def switching_path(logic, launch, end, crossings, source):
    """The pins from the input port to an end along which ngspice switches the end, and every instance on it
    that had more than one switching input. At each instance the inputs start at their levels before the launch
    and take their final levels in the order of their last crossings; the input whose crossing sets the output
    to its final level for the last time is the one that switches it."""
    before, after = logic.before(launch), logic.after(launch)
    pins, switches, net = [end], [], end
    while net != logic.input:
        instance = logic.drivers.get(net)
        if instance is None:
            raise PathError(f"{source}: net {net} on the way back from {end} has no driver")
        function, connected = logic.functions[instance.cell], dict(instance.pins)
        state, moving = {}, []
        for pin in function.inputs:
            incoming = connected[pin]
            state[pin] = before[incoming]
            if incoming in crossings:
                moving.append((crossings[incoming], function.inputs.index(pin), pin))
            elif before[incoming] != after[incoming]:
                raise PathError(f"{source}: the {launch} launch to {end}: net {incoming} at {instance.name}/{pin} "
                                f"switches but has no ngspice crossing, so the switching path is undecided")
        moving.sort()
        values = [function.value(state)]
        for _, _, pin in moving:
            state[pin] = after[connected[pin]]
            values.append(function.value(state))
        final = values[-1]
        setting = [number for number in range(1, len(values)) if values[number - 1] != final == values[number]]
        if not setting:
            raise PathError(f"{source}: the {launch} launch to {end}: no input switches {instance.name}/"
                            f"{function.output} (net {net})")
        pin = moving[setting[-1] - 1][2]
        if len(moving) > 1:
            start = crossings[logic.input]
            switches.append(Switch(instance.name, pin, tuple((name, connected[name], time - start)
                                                             for time, _, name in moving)))
        pins += [f"{instance.name}/{function.output}", f"{instance.name}/{pin}"]
        net = connected[pin]
    pins.append(net)
    return tuple(reversed(pins)), tuple(reversed(switches))


def latest(paths):
    """OpenSTA's latest path by its own arrival (mean plus the quantile times sigma); the first of equal ones."""
    if not paths:
        raise PathError("no path to choose from")
    return max(paths, key=lambda path: path.with_sigma_ps)


def listed_path(ends, launch, end, pins, cap, source):
    """OpenSTA's path along the given pins, the latest where several arcs give the same pins."""
    listed = [path for path in ends if path.launch == launch and path.end == end]
    found = [path for path in listed if path.pins == pins]
    if found:
        return latest(found)
    if len(listed) >= cap:
        raise PathError(f"{source}: the {launch} launch to {end} switches along {route(pins)}, which is not among "
                        f"the {len(listed)} paths that OpenSTA lists at paths.path_count = {cap}, so the end is "
                        f"undecided")
    raise PathError(f"{source}: the {launch} launch to {end} switches along {route(pins)}, which is not among the "
                    f"{len(listed)} paths that OpenSTA lists to it")


def switching_ends(ends, logic, crossings, cap, source):
    """Every end of both launches with OpenSTA's path along its switching path and OpenSTA's worst path."""
    timed = []
    for launch, end in sorted({(path.launch, path.end) for path in ends}):
        own = {net: time for (edge, net), time in crossings.items() if edge == launch}
        if logic.input not in own:
            raise PathError(f"{source}: no ngspice crossing of the input {logic.input} on the {launch} launch")
        pins, switches = switching_path(logic, launch, end, own, source)
        listed = [path for path in ends if path.launch == launch and path.end == end]
        timed.append(Timed(launch, end, listed_path(ends, launch, end, pins, cap, source), latest(listed),
                           len(listed), switches))
    return timed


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


def check_ends(ends, design, cap, source):
    """A path to every output of the design from each launch edge, and no more than paths.path_count to one."""
    for launch in ("rise", "fall"):
        found = [end.end for end in ends if end.launch == launch]
        for end in dict.fromkeys(found):
            if end not in design.outputs:
                raise PathError(f"{source}: the {launch} launch ends at {end}, which is no output of {design.top}")
            if found.count(end) > cap:
                raise PathError(f"{source}: the {launch} launch reaches {end} by {found.count(end)} paths, more than "
                                f"paths.path_count = {cap}")
        missing = [port for port in design.outputs if port not in found]
        if missing:
            raise PathError(f"{source}: no {launch}-launched path to {', '.join(missing)}")


def timed_ends(case, libraries):
    design = design_of(case)
    source = f"sta {case['name']} on {', '.join(Path(library).name for library in libraries)}"
    ends = parse_sta(run_sta(libraries, case["netlist"], design, case), source)
    check_ends(ends, design, case["path_count"], source)
    return design, ends, source


def timed_case(config, corner_name, case, libraries):
    """OpenSTA's paths of a case, the levels of its nets and what each launch's deck measures."""
    design, ends, source = timed_ends(case, libraries)
    logic = logic_of(design, functions_of(config, design, corner_name), case["constants"], case["input"])
    return design, ends, logic, launches_of(design, ends, logic, source), source


# COMPARISON

def compare(case, timed, arrivals, limit_pct):
    """Every end of a case: OpenSTA along the path that switches it in ngspice, and OpenSTA's worst path to it,
    each beside the ngspice arrival; the worst row by the first."""
    rows = []
    for item in timed:
        key = (item.launch, item.end)
        if key not in arrivals:
            raise PathError(f"{case}: no ngspice arrival for the {item.launch} launch to {item.end}")
        spice = arrivals[key]
        if not math.isfinite(spice) or spice <= 0:
            raise PathError(f"{case}: ngspice arrival {spice} of the {item.launch} launch to {item.end} is not a "
                            f"positive time")
        error = 100.0 * (item.path.arrival_ps - spice) / spice
        rows.append({"case": case, "launch": item.launch, "index": item.path.index, "end": item.end,
                     "edge": item.path.edge, "stages": (len(item.path.pins) - 2) // 2, "path": list(item.path.pins),
                     "sta_ps": item.path.arrival_ps, "ngspice_ps": spice, "error_pct": error,
                     "passes": abs(error) <= limit_pct, "listed": item.listed,
                     "worst_index": item.worst.index, "worst_path": list(item.worst.pins),
                     "worst_sta_ps": item.worst.arrival_ps,
                     "worst_error_pct": 100.0 * (item.worst.arrival_ps - spice) / spice,
                     "switches": [{"instance": switch.instance, "pin": switch.pin,
                                   "inputs": [list(entry) for entry in switch.inputs]} for switch in item.switches]})
    return rows, worst_of(rows)


def worst_of(rows):
    """The row of the largest |error|; the first of equal ones."""
    if not rows:
        raise PathError("no path to compare")
    return max(rows, key=lambda row: abs(row["error_pct"]))


def describe(row, corner):
    return (f"{row['case']} {corner} {row['launch']} launch to {row['end']} ({row['edge']}): OpenSTA "
            f"{row['sta_ps']:.2f} ps along the switching path, ngspice {row['ngspice_ps']:.2f} ps, "
            f"{row['error_pct']:+.2f} % (worst path {row['worst_sta_ps']:.2f} ps, {row['worst_error_pct']:+.2f} %)")


def check(config, corner_name, libraries):
    """Every case at one corner, every end of both launches."""
    found = []
    for case in settings_of(config):
        design, ends, logic, launches, source = timed_case(config, corner_name, case, libraries)
        arrivals, crossings, _ = simulate(config, design, corner_name, launches, case)
        timed = switching_ends(ends, logic, crossings, case["path_count"], source)
        rows, _ = compare(case["name"], timed, arrivals, case["limit_pct"])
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
             "timed by OpenSTA on the Liberty files below and run in ngspice on the kit's transistors, one deck a "
             "launch edge. The error is OpenSTA over ngspice, less one.", "",
             f"`sta_ps` and `error_pct` are OpenSTA's arrival along the path that switches the end in ngspice, and "
             f"every end of both launch edges must lie within {limit:g} % of ngspice on it. `worst_sta_ps` and "
             "`worst_error_pct` are OpenSTA's worst path to the end, which takes the later input of a reconvergent "
             "gate where the gate switches on the earlier one. They are given for information and are not judged.",
             "", "| corner | libraries |", "|---|---|"]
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
              "| case | corner | launch | end | edge | stages | sta_ps | ngspice_ps | error_pct | within | "
              "worst_sta_ps | worst_error_pct |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    switches = []
    for name in names:
        for report in reports:
            for row in sorted((row for row in report["rows"] if row["case"] == name),
                              key=lambda row: (row["launch"], row["end"])):
                lines.append(_report_line(row, report["corner"], stages=True)
                             + f" {row['worst_sta_ps']:.2f} | {row['worst_error_pct']:+.2f} |")
                switches += [(report["corner"], row, switch) for switch in row["switches"]]
    lines += ["", "## Gates with more than one switching input", ""]
    if switches:
        lines += ["Each input is given with its last 50 % crossing in ngspice, in ps after the input port's.", "",
                  "| case | corner | launch | end | instance | switched by | inputs |", "|---|---|---|---|---|---|---|"]
        for corner, row, switch in switches:
            inputs = ", ".join(f"{pin} ({net}) {time:.2f}" for pin, net, time in switch["inputs"])
            lines.append(f"| {row['case']} | {corner} | {row['launch']} | {row['end']} | {switch['instance']} | "
                         f"{switch['pin']} | {inputs} |")
    else:
        lines.append("No switching path passes a gate with more than one switching input.")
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
    return {"launch": end.launch, "index": end.index, "end": end.end, "edge": end.edge, "path": list(end.pins),
            "sta_mean_ps": end.arrival_ps, "sta_sigma_ps": end.sigma_ps,
            "montecarlo_mean_ps": float(values.mean()), "montecarlo_sigma_ps": float(values.std(ddof=1)),
            "interval_ps": [interval.lower, interval.upper],
            "inside": bool(interval.lower <= end.sigma_ps <= interval.upper)}


def _simulate_job(job):
    return simulate(*job)


def case_sigma(config, corner_name, libraries, case, workers):
    """OpenSTA's path sigma of one case, along the path that switches each end in the nominal decks, beside a
    Monte Carlo of its whole netlist in ngspice: every transistor of every instance drawn by the area law, both
    launch decks of a sample with the same draws, and the bootstrap interval of every end."""
    design, ends, logic, launches, source = timed_case(config, corner_name, case, libraries)
    _, crossings, _ = simulate(config, design, corner_name, launches, case)
    timed = switching_ends(ends, logic, crossings, case["path_count"], source)
    cells = cells_of(config, design)
    names = [(instance.name, transistor.name) for instance in design.instances
             for transistor in cells[instance.cell].transistors]
    samples = config.count("montecarlo.montecarlo_samples")
    seed = config.count("seed")
    draws = montecarlo.stream(seed, design.top, corner_name, "path", "all_device").standard_normal(
        (samples, len(names)))
    arrivals = {(item.launch, item.end): [] for item in timed}
    cached = 0
    jobs = [(config, design, corner_name, launches, case, dict(zip(names, row)), f"montecarlo all_device {index}")
            for index, row in enumerate(draws)]
    # one folder a worker process, named by its pid; results come back in sample order
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers,
                                                mp_context=multiprocessing.get_context("spawn")) as pool:
        for found, _, decks_cached in pool.map(_simulate_job, jobs):
            cached += decks_cached
            for key in arrivals:
                arrivals[key].append(found[key])
    rows = sigma_rows(timed, arrivals, config.number("montecarlo.confidence"),
                      config.count("montecarlo.bootstrap_resamples"), seed, design.top, corner_name)
    return {"case": case["name"], "netlist": case["netlist"], "transistors": len(names),
            "decks": samples * len(launches), "cached": cached, "rows": rows}


def sigma_rows(timed, arrivals, level, resamples, seed, top, corner_name):
    """OpenSTA's sigma along the switching path of every end beside the Monte Carlo sample of that end."""
    rows = []
    for item in timed:
        values = np.array(arrivals[(item.launch, item.end)])
        interval = intervals.sigma_interval(values, level, resamples,
                                            sigmagates._seed(seed, top, corner_name, item.launch, item.end))
        rows.append(sigma_row(item.path, values, interval))
    return sorted(rows, key=lambda row: (row["launch"], row["end"]))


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
             f"at corner {result['corner']}: OpenSTA's path sigma in POCV mode along the path that switches each "
             f"end in the nominal ngspice decks, combined from the `ocv_sigma` tables "
             f"of {', '.join(f'`{Path(library).name}`' for library in result['libraries'])}, beside a Monte Carlo "
             f"of each whole netlist in ngspice with every transistor drawn by the area law, {result['samples']} "
             f"samples of one deck a launch edge each, and the studentized bootstrap interval of the Monte Carlo "
             f"sigma at {100 * result['level']:g} %. An end outside its interval stands on `signoff/pending` as "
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
