import concurrent.futures
import itertools
import json
import math
import multiprocessing
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np
import sympy
from liberty.types import parse_boolean_function

from . import (arcs, files, gates, header, intervals, kit, mapping, montecarlo, netlist, ngspice, presence, runner,
               sigmagates)
from .decks import ENVIRONMENT, _number

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "paths.tcl"
EDGE = {"^": "rise", "v": "fall"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
QUANTILE_LINE = re.compile(rf"^irva quantile ({NUMBER})$")
PATH_LINE = re.compile(rf"^irva path (rise|fall) (\d+) (\S+) ([\^v]) ({NUMBER})$")
POINT_LINE = re.compile(rf"^irva point (rise|fall) (\d+) (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER})$")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
CASE_KEYS = ("netlist", "top", "input", "loads_ff", "constants")
MAPPED_KEYS = ("netlist", "load_ff", "paths_per_launch", "listed_paths", "vector_limit")
SIGMA_ROW = "miss:path-sigma-"
SIGMA_FLAVOUR = "R"
HELD_SEARCH = 12     # most constants whose levels are searched for one that frees a held cell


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
    ports: tuple = ()    # (port, net) of every port that an assign joins to another net
    nodes: tuple = ()    # (net, ngspice node)
    elements: tuple = ()  # (instance, ngspice name)

    @cached_property
    def _ports(self):
        return dict(self.ports)

    @cached_property
    def _nodes(self):
        return dict(self.nodes)

    @cached_property
    def _elements(self):
        return dict(self.elements)

    @cached_property
    def by_name(self):
        return {instance.name: instance for instance in self.instances}

    def net(self, port):
        return self._ports.get(port, port)

    def node(self, net):
        if net not in self._nodes:
            raise PathError(f"{self.source}: net {net!r} is not in {self.top}")
        return self._nodes[net]

    def element(self, instance):
        return self._elements[instance]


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

    @cached_property
    def table(self):
        symbols = {pin: sympy.Symbol(pin) for pin in self.inputs}
        return {levels: int(arcs._evaluate(self.expression, symbols, dict(zip(self.inputs, levels))))
                for levels in itertools.product((0, 1), repeat=len(self.inputs))}

    def value(self, levels):
        return self.table[tuple(int(levels[pin]) for pin in self.inputs)]


@dataclass(frozen=True)
class Logic:
    """Every net's level before and after each launch edge, and the instance that drives each net."""
    functions: dict      # cell -> Function
    drivers: dict        # net -> Instance
    input: str
    levels: dict         # input level -> {net: level}
    ports: dict          # port -> net, where an assign joins them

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

TOKEN = re.compile(r"(?P<space>\s+)|(?P<comment>//[^\n]*|/\*.*?\*/)|(?P<escaped>\\\S+)"
                   r"|(?P<constant>\d+'[bBhHdD][0-9a-fA-FxXzZ_?]+)|(?P<number>\d+)"
                   r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)|(?P<symbol>[()\[\]{},.:;=])|(?P<other>.)", re.S)
CONSTANTS = {"1'b0": 0, "1'b1": 1}
SUPPLIES = {"1'b0": "VSS", "1'b1": "VDD"}


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int
    start: int
    end: int

    @property
    def value(self):
        """A name without the backslash of an escaped identifier."""
        return self.text[1:] if self.kind == "escaped" else self.text


def _statements(text):
    """Statements of a structural Verilog file as tokens without the closing semicolon, each with the line it
    starts on and its text on one line."""
    tokens, line = [], 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            tokens.append(Token(kind, match.group(0), line, match.start(), match.end()))
        line += match.group(0).count("\n")
    out, current = [], []

    def close():
        if current:
            out.append((current[0].line, list(current),
                        " ".join(text[current[0].start:current[-1].end].split())))
            current.clear()

    for token in tokens:
        if token.text == ";":
            close()
        elif token.text == "endmodule" and not current:
            current.append(token)
            close()
        else:
            current.append(token)
    close()
    return out


def _name(token):
    return token is not None and token.kind in ("name", "escaped")


class _Module:
    """One module's ports, nets and instances while it is read."""

    def __init__(self, name, ports, where, text):
        self.name, self.header, self.where, self.text = name, ports, where, text
        self.widths, self.directions, self.instances, self.assigns = {}, {}, [], []
        self.escaped = {}    # escaped name -> where it is first read

    def declare(self, kind, names, width, where):
        for name in names:
            if self.widths.get(name, width) != width:
                raise PathError(f"{where}: {name} is declared again with another width")
            self.widths[name] = width
            if kind in ("input", "output"):
                if self.directions.get(name, kind) != kind:
                    raise PathError(f"{where}: {name} is declared both input and output")
                self.directions[name] = kind

    def bits(self, name):
        width = self.widths.get(name)
        if width is None:
            return [name]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def _range(tokens, position, where, display):
    """[msb:lsb] or [index] at a position: (msb, lsb) and the position after it."""
    try:
        if tokens[position].text != "[" or tokens[position + 1].kind != "number":
            raise IndexError
        first = int(tokens[position + 1].text)
        if tokens[position + 2].text == "]":
            return (first, first), position + 3
        if (tokens[position + 2].text == ":" and tokens[position + 3].kind == "number"
                and tokens[position + 4].text == "]"):
            return (first, int(tokens[position + 3].text)), position + 5
    except IndexError:
        pass
    raise PathError(f"{where}: cannot read the range in {display!r}")


def _constant(token, where):
    """A sized constant as bits, most significant first."""
    width, rest = token.text.split("'")
    base, digits = rest[0].lower(), rest[1:].replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise PathError(f"{where}: constant {token.text} has an x or z bit, which no cell can be tied to")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    width = int(width)
    if width < 1 or value >= 2 ** width:
        raise PathError(f"{where}: constant {token.text} does not fit its width")
    return [f"1'b{(value >> index) & 1}" for index in reversed(range(width))]


def _term(module, tokens, position, where, display):
    """The bits of a name, a bit or part select, a constant or a concatenation, most significant first, and
    the position after it."""
    token = tokens[position] if position < len(tokens) else None
    if token is not None and token.kind == "constant":
        return _constant(token, where), position + 1
    if token is not None and token.text == "{":
        bits, position = [], position + 1
        while True:
            found, position = _term(module, tokens, position, where, display)
            bits += found
            if position < len(tokens) and tokens[position].text == ",":
                position += 1
            elif position < len(tokens) and tokens[position].text == "}":
                return bits, position + 1
            else:
                raise PathError(f"{where}: cannot read the concatenation in {display!r}")
    if not _name(token):
        raise PathError(f"{where}: cannot read {display!r}")
    if token.kind == "escaped":
        module.escaped.setdefault(token.value, where)
    name, position = token.value, position + 1
    if position < len(tokens) and tokens[position].text == "[":
        (msb, lsb), position = _range(tokens, position, where, display)
        width = module.widths.get(name)
        if width is None:
            raise PathError(f"{where}: {name} is no vector, yet {display!r} selects bits of it")
        low, high = sorted(width)
        if not (low <= msb <= high and low <= lsb <= high):
            raise PathError(f"{where}: bits [{msb}:{lsb}] lie outside {name} [{width[0]}:{width[1]}]")
        step = -1 if msb >= lsb else 1
        return [f"{name}[{index}]" for index in range(msb, lsb + step, step)], position
    return module.bits(name), position


def _declaration(module, tokens, where, display):
    kind, position, width = tokens[0].text, 1, None
    if position < len(tokens) and tokens[position].text == "[":
        width, position = _range(tokens, position, where, display)
    names = []
    while position < len(tokens) and _name(tokens[position]):
        if tokens[position].kind == "escaped":
            module.escaped.setdefault(tokens[position].value, where)
        names.append(tokens[position].value)
        position += 1
        if position < len(tokens) and tokens[position].text == ",":
            position += 1
        else:
            break
    if not names or position != len(tokens):
        raise PathError(f"{where}: cannot read declaration {display!r}")
    module.declare(kind, names, width, where)


def _assign(module, tokens, where, display):
    """Each bit on the left becomes another name of the bit on the right."""
    left, position = _term(module, tokens, 1, where, display)
    if position >= len(tokens) or tokens[position].text != "=":
        raise PathError(f"{where}: cannot read assign {display!r}; only nets, selects, constants and "
                        f"concatenations are read")
    right, position = _term(module, tokens, position + 1, where, display)
    if position != len(tokens):
        raise PathError(f"{where}: cannot read assign {display!r}; only nets, selects, constants and "
                        f"concatenations are read")
    if len(left) != len(right):
        raise PathError(f"{where}: assign {display!r} joins {len(left)} bits to {len(right)}")
    for bit in left:
        if bit in CONSTANTS:
            raise PathError(f"{where}: assign {display!r} assigns to a constant")
    module.assigns += [(bit, source, where) for bit, source in zip(left, right)]


def _instance(module, tokens, where, display):
    if not (len(tokens) >= 4 and tokens[0].kind == "name" and _name(tokens[1]) and tokens[2].text == "("
            and tokens[-1].text == ")"):
        raise PathError(f"{where}: cannot read statement {display!r}")
    name, parts, depth, current = tokens[1].value, [], 0, []
    for token in tokens[3:-1]:
        if token.text == "," and depth == 0:
            parts.append(current)
            current = []
            continue
        depth += {"(": 1, "{": 1, ")": -1, "}": -1}.get(token.text, 0)
        if depth < 0:
            raise PathError(f"{where}: cannot read statement {display!r}")
        current.append(token)
    parts.append(current)
    pins = []
    for part in parts:
        text = " ".join(module.text[part[0].start:part[-1].end].split()) if part else ""
        if not (len(part) >= 4 and part[0].text == "." and part[1].kind == "name" and part[2].text == "("
                and part[-1].text == ")"):
            raise PathError(f"{where}: instance {name} connection {text!r} is not .PIN(net)")
        pin = part[1].text
        if len(part) == 4:
            raise PathError(f"{where}: instance {name} leaves pin {pin} open")
        bits, position = _term(module, part, 3, where, text)
        if position != len(part) - 1:
            raise PathError(f"{where}: instance {name} connection {text!r} is not .PIN(net)")
        if len(bits) != 1:
            raise PathError(f"{where}: instance {name} pin {pin} connects {len(bits)} bits")
        if pin in dict(pins):
            raise PathError(f"{where}: instance {name} connects pin {pin} twice")
        pins.append((pin, bits[0]))
    module.instances.append((tokens[0].text, name, pins, where))


def _resolve(module, source):
    """Each net's one name: every name that an assign joins to another takes that one's name, down to a
    port, an instance pin's net or a constant."""
    joined, inputs = {}, set(_port_bits(module, "input"))
    for bit, target, where in module.assigns:
        if bit in joined:
            raise PathError(f"{where}: {bit} is assigned twice")
        if bit in inputs:
            raise PathError(f"{where}: an assign drives input port {bit}")
        joined[bit] = target

    def resolve(name):
        seen = []
        while name in joined:
            if name in seen:
                raise PathError(f"{source}: the assigns of {name} form a loop")
            seen.append(name)
            name = joined[name]
        return name
    return resolve


def _port_bits(module, direction):
    return [bit for name, kind in module.directions.items() if kind == direction for bit in module.bits(name)]


def _spice_names(names, what, source, reserved=()):
    """ngspice names: a plain name keeps itself, any other character becomes an underscore. ngspice folds
    case, so two names that fold together fail."""
    out, seen = {}, {}
    for name in names:
        spice = name if NAME.match(name) else re.sub(r"\W", "_", name)
        if not re.match(r"[A-Za-z_]", spice):
            spice = "n_" + spice
        folded = spice.lower()
        if folded in reserved:
            raise PathError(f"{source}: {what} {name} would be the supply node {spice} in ngspice")
        if folded in seen and seen[folded] != name:
            raise PathError(f"{source}: {what}s {seen[folded]} and {name} have the same name in ngspice")
        seen[folded] = name
        out[name] = spice
    return out


def read_verilog(path, top=None):
    """A flat structural netlist of library cells with named pin connections, as written by hand or by Yosys's
    write_verilog: scalar and vector ports and wires, escaped names, constants on pins, and assigns that join
    nets. Without a top, the file must hold exactly one module."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: netlist not found")
    modules, module, source = {}, None, path.read_text()
    for line, tokens, display in _statements(source):
        where = f"{path}:{line}"
        first = tokens[0].text
        if first == "module":
            if module is not None:
                raise PathError(f"{where}: module inside module {module.name}")
            names = [token for token in tokens[3:-1] if token.text != ","]
            if not (len(tokens) >= 4 and _name(tokens[1]) and tokens[2].text == "(" and tokens[-1].text == ")"
                    and all(_name(token) for token in names)
                    and [token.text for token in tokens[4:-1:2]] == [","] * (len(names) - 1)):
                raise PathError(f"{where}: cannot read the module line")
            module = _Module(tokens[1].value, [token.value for token in names], where, source)
            if module.name in modules:
                raise PathError(f"{where}: module {module.name} is defined twice")
            continue
        if module is None:
            raise PathError(f"{where}: cannot read statement {display!r} outside a module")
        if first == "endmodule":
            modules[module.name], module = module, None
        elif first in ("input", "output", "wire"):
            _declaration(module, tokens, where, display)
        elif first == "assign":
            _assign(module, tokens, where, display)
        else:
            _instance(module, tokens, where, display)
    if module is not None:
        raise PathError(f"{path}: module {module.name} has no endmodule")
    if top is None:
        if len(modules) != 1:
            raise PathError(f"{path}: holds {len(modules)} modules, not one")
        top = next(iter(modules))
    if top not in modules:
        raise PathError(f"{path}: no module {top}")
    return _design(modules[top], path)


def _design(module, path):
    for name in module.header:
        if name not in module.directions:
            raise PathError(f"{module.where}: port {name} is declared neither input nor output")
    for name in module.directions:
        if name not in module.header:
            raise PathError(f"{module.where}: {name} is declared a port but is not in the module line")
    if not module.instances:
        raise PathError(f"{path}: module {module.name} has no instances")
    bits = {bit for name, width in module.widths.items() if width is not None for bit in module.bits(name)}
    for name, where in module.escaped.items():
        if name in bits:
            raise PathError(f"{where}: the escaped name {name} reads like a bit of the vector "
                            f"{name.rsplit('[', 1)[0]}, and OpenSTA names both alike")
    resolve = _resolve(module, path)
    inputs, outputs = _port_bits(module, "input"), _port_bits(module, "output")
    instances, seen = [], set()
    for cell, name, pins, where in module.instances:
        if name in seen:
            raise PathError(f"{where}: instance {name} is placed twice")
        seen.add(name)
        instances.append(Instance(cell, name, tuple((pin, resolve(net)) for pin, net in pins)))
    ports = tuple((port, resolve(port)) for port in inputs + outputs if resolve(port) != port)
    nets = dict.fromkeys([resolve(port) for port in inputs + outputs]
                        + [net for instance in instances for _, net in instance.pins])
    nodes = _spice_names([net for net in nets if net not in CONSTANTS], "net", path, ("vdd", "vss", "0", "gnd"))
    elements = _spice_names([instance.name for instance in instances], "instance", path)
    return Design(module.name, tuple(inputs), tuple(outputs), tuple(instances), str(path), ports,
                  tuple((nodes | SUPPLIES).items()), tuple(elements.items()))


# OPENSTA

def _tcl(name, what):
    """A name in braces for a Tcl list; OpenSTA would read braces, backslashes, spaces or wildcards as its own."""
    if re.search(r"[{}\\\s*?\"]", str(name)):
        raise PathError(f"{what} {name} cannot be passed to Tcl")
    return f"{{{name}}}"


def plan_text(libraries, netlist_path, design, settings):
    """The plan of paths.tcl. A case launches at its input to every output; a mapped path's plan may launch at
    several ports, with one edge or to one end."""
    libraries = [Path(library).resolve() for library in libraries]
    for item in libraries + [Path(netlist_path).resolve()]:
        _tcl(item, "path")
    inputs = settings.get("inputs", [settings["input"]])
    ends = settings.get("ends", [])
    cases = " ".join(f"{{{_tcl(port, 'port')} {level}}}" for port, level in settings["constants"])
    loads = " ".join(f"{{{_tcl(port, 'port')} {load!r}}}" for port, load in settings["loads"])
    group = settings.get("group_count", settings["path_count"] * len(design.outputs))
    return ("set liberty_files {" + " ".join(f"{{{library}}}" for library in libraries) + "}\n"
            f"set netlist_file {{{Path(netlist_path).resolve()}}}\n"
            f"set top_module {_tcl(design.top, 'module')}\n"
            f"set input_ports {{{' '.join(_tcl(port, 'port') for port in inputs)}}}\n"
            f"set end_ports {{{' '.join(_tcl(port, 'port') for port in ends)}}}\n"
            f"set end_edges {{{' '.join(settings.get('end_edges', []))}}}\n"
            f"set launches {{{' '.join(settings.get('launches', EDGE.values()))}}}\n"
            f"set slew {settings['slew_ps']!r}\n"
            f"set loads {{{loads}}}\n"
            f"set cases {{{cases}}}\n"
            f"set path_count {settings['path_count']}\n"
            f"set group_count {group}\n")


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


def parse_sta(text, source, launches=("rise", "fall")):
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
    for launch in launches:
        if not any(key[0] == launch for key in ends):
            raise PathError(f"{source}: no path launched by a {launch} input")
    for launch, index in ends:
        if launch not in launches:
            raise PathError(f"{source}: path {launch} {index} of a launch that was not asked for")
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


def measure_names(design, launch):
    """Measure names of a launch's deck: the arrival of every end, the last crossing and final level of every
    net. ngspice folds names to lower case, so two nets that differ only in case fail."""
    names, seen = {}, {}
    ports = _spice_names(design.inputs + design.outputs, "port", design.source)
    for kind, nets in (("arrival", [end for end, _ in launch.ends]), ("cross", [net for net, _ in launch.nets]),
                       ("final", [net for net, _ in launch.nets])):
        for net in nets:
            name = f"{kind}_{(ports[net] if kind == 'arrival' else design.node(net)).lower()}"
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
    live = live_instances(design, [net for net, _ in launch.nets] + [design.net(end) for end, _ in launch.ends])
    driven = {net for instance in live for _, net in instance.pins}
    instances, draw_lines = [], []
    for instance in live:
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
                nodes.append(design.node(connected[port]))
            else:
                raise PathError(f"{design.source}: instance {instance.name} leaves pin {port} open")
        drawn = []
        for transistor in cell.transistors:
            if (instance.name, transistor.name) in draws:
                drawn.append((transistor.parameter, f"{design.element(instance.name)}_{transistor.name}".lower()))
                draw_lines.append({"name": f"{design.element(instance.name)}_{transistor.name}".lower(),
                                   "z": _number(draws[(instance.name, transistor.name)]),
                                   "length": transistor.length_text, "nfins": "+".join(transistor.nfin_texts)})
        instances.append({"name": design.element(instance.name), "nodes": nodes, "cell": cell.name,
                          "draws": drawn})
    if len(draw_lines) != len(draws):
        raise PathError(f"{design.top}: {len(draws) - len(draw_lines)} drawn transistors are not in the netlist")

    names = measure_names(design, launch)
    ports = _spice_names(design.inputs + design.outputs, "port", design.source)
    middle = {"rise": _number(thresholds.output_rise / 100.0), "fall": _number(thresholds.output_fall / 100.0)}
    input_mid = _number((thresholds.input_rise if launch.edge == "rise" else thresholds.input_fall) / 100.0)
    arrivals = [{"name": names[("arrival", end)], "end": design.node(design.net(end)), "edge": edge,
                 "mid": middle[edge]} for end, edge in launch.ends]
    crossings = [{"name": names[("cross", net)], "final": names[("final", net)], "net": design.node(net),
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
        subcircuits=[cells[name].instrumented_text.rstrip() for name in sorted({item.cell for item in live})],
        top=design.top, instances=instances,
        cases=[(ports[port], design.node(design.net(port)), level) for port, level in settings["constants"]],
        input=design.node(design.net(settings["input"])), slew_ps=_number(settings["slew_ps"]), launch=launch.edge,
        start_level="0" if launch.edge == "rise" else "{vdd}", end_level="{vdd}" if launch.edge == "rise" else "0",
        loads=[(ports[port], design.node(design.net(port)), _number(load)) for port, load in settings["loads"]
               if design.net(port) in driven and design.net(port) not in CONSTANTS],
        t1_ps=_number(t1), t2_ps=_number(t2), ramp_ps=_number(ramp),
        step_ps=_number(step_ps), stop_ps=_number(t2 + 2 * step_ps), input_mid=input_mid,
        arrivals=arrivals, crossings=crossings, draws=draw_lines,
        sigma0=_number(config.sigma0_volts(flavours.pop()) if draws else 0.0),
        lmin=_number(config.number("grid.lmin_nm") * 1e-9))


def live_instances(design, nets):
    """The instances joined to the given nets, directly or through other instances, by nets that no input port
    or constant holds. Any other instance sees only ideal sources, so it cannot move these nets and the deck
    leaves it out."""
    held = {design.net(port) for port in design.inputs} | set(CONSTANTS)
    receivers = {}
    for instance in design.instances:
        for _, net in instance.pins:
            if net not in held:
                receivers.setdefault(net, []).append(instance)
    kept, waiting = set(), [net for net in dict.fromkeys(nets) if net not in held]
    seen = set(waiting)
    while waiting:
        for instance in receivers.get(waiting.pop(), []):
            if instance.name in kept:
                continue
            kept.add(instance.name)
            for _, net in instance.pins:
                if net not in held and net not in seen:
                    seen.add(net)
                    waiting.append(net)
    return [instance for instance in design.instances if instance.name in kept]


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
    names = measure_names(design, launch)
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
        if net in CONSTANTS:
            raise PathError(f"{design.source}: instance {instance.name} drives the constant {net}")
        if net in drivers or net in design.inputs:
            raise PathError(f"{design.source}: net {net} has more than one driver")
        drivers[net] = instance
    return drivers


def levels_of(design, functions, drivers, known):
    """The level of every net from the levels of the ports, each cell evaluated by its kit function."""
    levels = CONSTANTS | {design.net(port): level for port, level in known.items()}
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
    return Logic(functions, drivers, input_port, levels, dict(design.ports))


def _cone(drivers, functions, nets):
    """The instances in the fan-in of some nets, each after the instances that drive its inputs, and every net
    of that fan-in."""
    order, reached, stack = [], set(), [(net, False) for net in reversed(nets)]
    while stack:
        net, done = stack.pop()
        if done:
            order.append(drivers[net])
            continue
        if net in reached:
            continue
        reached.add(net)
        instance = drivers.get(net)
        if instance is None:
            continue
        stack.append((net, True))
        pins = dict(instance.pins)
        stack += [(pins[pin], False) for pin in reversed(functions[instance.cell].inputs)]
    return order, reached


def net_of(design, pin):
    """The net of a path point: a port's own, or the one that an instance pin connects."""
    if "/" not in pin:
        if pin not in design.inputs and pin not in design.outputs:
            raise PathError(f"{design.source}: OpenSTA names port {pin}, which {design.top} does not have")
        return design.net(pin)
    name, port = pin.rsplit("/", 1)
    pins = dict(design.by_name[name].pins) if name in design.by_name else {}
    if port not in pins:
        raise PathError(f"{design.source}: OpenSTA names pin {pin}, which {design.top} does not have")
    return pins[port]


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
            end = net_of(design, path.end)
            if before[end] == after[end]:
                raise PathError(f"{source}: the {edge} launch leaves {path.end} at {after[end]}, yet OpenSTA "
                                f"times path {edge} {path.index} to it")
            if path.edge != ("rise" if after[end] else "fall"):
                raise PathError(f"{source}: OpenSTA's path {edge} {path.index} ends in a {path.edge} at "
                                f"{path.end}, but the cells' functions take it to {after[end]}")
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
    pins, switches, net = [end], [], logic.ports.get(end, end)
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

def shared_settings(config):
    """The settings of [paths] that every case takes."""
    shared = {"slew_ps": config.number("paths.slew_ps"), "path_count": config.count("paths.path_count"),
              "limit_pct": config.number("paths.limit_pct"), "first_hold_ps": config.number("paths.first_hold_ps")}
    for key, value in shared.items():
        if value <= 0:
            raise PathError(f"{config.source}: 'paths.{key}' must be positive, not {value!r}")
    return shared


def settings_of(config):
    """Every path case of [paths] in the order written, each with the shared settings."""
    shared = shared_settings(config)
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


def flavoured_case(case, flavour, work):
    """The case with the cell names of its netlist in the flavour. A netlist that the flavour changes is written
    to work/FLAVOUR/, line for line."""
    source = Path(case["netlist"])
    if not source.is_file():
        return case
    text = source.read_text()
    own = mapping.flavoured(text, flavour)
    if own == text:
        return case
    return case | {"netlist": str(files.write_atomic(Path(work) / flavour / source.name, own))}


def needed_cells(case):
    return [instance.cell for instance in design_of(case).instances]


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


def held_ends(ends, design, logic, case):
    """A path that ends at an instance pin stops where the constants hold that instance's output. The
    constants in the fan-in of its other inputs whose flip alone frees the output are named, or all of them
    where only several together do. Where no levels of them free it, the netlist itself holds the output."""
    for path in ends:
        if "/" not in path.end:
            continue
        name, pin = path.end.rsplit("/", 1)
        instance = design.by_name.get(name)
        if instance is None or instance.cell not in logic.functions:
            continue
        function, pins = logic.functions[instance.cell], dict(instance.pins)
        output = pins[function.output]
        if logic.levels[0].get(output) != logic.levels[1].get(output):
            continue
        _, reached = _cone(logic.drivers, logic.functions,
                           [pins[other] for other in function.inputs if other != pin])
        held = [(port, level) for port, level in case["constants"] if design.net(port) in reached]

        def frees(changed):
            levels = dict(case["constants"]) | changed
            return len({levels_of(design, logic.functions, logic.drivers, levels | {case["input"]: value})[output]
                        for value in (0, 1)}) == 2

        freeing = [(port, level) for port, level in held if frees({port: 1 - level})]
        # every set of levels, as far as HELD_SEARCH constants allow
        if not freeing and len(held) <= HELD_SEARCH and not any(
                frees(dict(zip([port for port, _ in held], levels)))
                for levels in itertools.product((0, 1), repeat=len(held))):
            held = []
        stop = (f"{name}/{function.output} ({instance.cell}) at {logic.levels[0][output]}, so the {path.launch} "
                f"launch from {case['input']} stops at {path.end} and reaches no output")
        if not held:
            raise PathError(f"{design.source}: no level of '{case['key']}.constants' frees {name}, and the netlist "
                            f"holds {stop}")
        named = freeing or held
        names = " and ".join(f"'{case['key']}.constants.{port}' = {level}" for port, level in named)
        raise PathError(f"{case['source']}: {names} hold{'s' if len(named) == 1 else ''} {stop}")


def timed_case(config, corner_name, case, libraries):
    """OpenSTA's paths of a case, the levels of its nets and what each launch's deck measures."""
    design = design_of(case)
    logic = logic_of(design, functions_of(config, design, corner_name), case["constants"], case["input"])
    source = f"sta {case['name']} on {', '.join(Path(library).name for library in libraries)}"
    ends = parse_sta(run_sta(libraries, case["netlist"], design, case), source)
    held_ends(ends, design, logic, case)
    check_ends(ends, design, case["path_count"], source)
    return design, ends, logic, launches_of(design, ends, logic, source), source


# MAPPED NETLISTS

@dataclass(frozen=True)
class Sensitized:
    """A listed path and the levels of the other inputs under which the launch switches along it alone."""
    path: PathEnd
    inputs: tuple        # inputs in the fan-in of the side pins, in the netlist's order
    vector: tuple        # (input, level) of the vector taken
    found: int           # vectors of those inputs that sensitize the path


def mapped_settings(config):
    key = "paths.mapped"
    table = config.value(key, dict)
    unknown = sorted(set(table) - set(MAPPED_KEYS))
    if unknown:
        raise PathError(f"{config.source}: unknown key '{key}.{unknown[0]}' (it holds {', '.join(MAPPED_KEYS)})")
    netlist = config.text(f"{key}.netlist")
    if "{library}" not in netlist:
        raise PathError(f"{config.source}: '{key}.netlist' must name the library as {{library}}, not {netlist!r}")
    found = {"netlist": netlist, "load_ff": config.number(f"{key}.load_ff")}
    for name in ("paths_per_launch", "listed_paths", "vector_limit"):
        found[name] = config.count(f"{key}.{name}")
    for name, value in found.items():
        if name != "netlist" and value <= 0:
            raise PathError(f"{config.source}: '{key}.{name}' must be positive, not {value!r}")
    if found["listed_paths"] < found["paths_per_launch"]:
        raise PathError(f"{config.source}: '{key}.listed_paths' is below '{key}.paths_per_launch'")
    return found


def mapped_netlist(mapped, library):
    """The netlist that Yosys mapped onto a library, named by the library's file name without .lib."""
    path = Path(mapped["netlist"].format(library=Path(library).stem))
    if not path.is_file():
        raise PathError(f"{path}: mapped netlist of {library} not found")
    return path


def stages_of(design, functions, path, source):
    """(instance, input pin) of every cell on a listed path, in order."""
    pins = path.pins
    if len(pins) < 4 or len(pins) % 2:
        raise PathError(f"{source}: path {path.launch} {path.index} does not run from a port through cells to a "
                        f"port: {' '.join(pins)}")
    stages = []
    for number in range(1, len(pins) - 1, 2):
        name, pin = pins[number].rsplit("/", 1)
        instance = design.by_name.get(name)
        function = functions.get(instance.cell) if instance else None
        if function is None or pin not in function.inputs or pins[number + 1] != f"{name}/{function.output}":
            raise PathError(f"{source}: path {path.launch} {path.index} passes {pins[number]} to "
                            f"{pins[number + 1]}, which is no arc of {design.top}")
        stages.append((instance, pin))
    return stages


def _evaluate(order, functions, known):
    levels = dict(known)
    for instance in order:
        function, pins = functions[instance.cell], dict(instance.pins)
        levels[pins[function.output]] = function.table[tuple(levels[pins[pin]] for pin in function.inputs)]
    return levels


def sensitize(design, functions, drivers, path, limit, source):
    """The vectors of the inputs in the fan-in of a path's side pins under which the start's edge switches
    every net on the path while every side pin holds its level, counted over all of them. The vector taken is
    the first in counting order (the first input the most significant) that gives the end OpenSTA's edge, or the
    first of all where none does. None where no vector sensitizes the path."""
    stages = stages_of(design, functions, path, source)
    start = design.net(path.pins[0])
    on_path = [start] + [dict(instance.pins)[functions[instance.cell].output] for instance, _ in stages]
    side = [net for instance, pin in stages for other, net in instance.pins
            if other != pin and other in functions[instance.cell].inputs]
    _, reached = _cone(drivers, functions, side)
    inputs = [port for port in design.inputs if design.net(port) in reached and design.net(port) != start]
    if 2 ** len(inputs) > limit:
        raise PathError(f"{source}: path {path.launch} {path.index} ({route(path.pins)}) has {len(inputs)} side "
                        f"inputs ({', '.join(inputs)}), and their {2 ** len(inputs)} vectors are more than "
                        f"paths.mapped.vector_limit = {limit}")
    order, cone = _cone(drivers, functions, [on_path[-1]])
    undriven = sorted(net for net in cone if net not in drivers and net not in CONSTANTS
                      and net not in {design.net(port) for port in design.inputs})
    if undriven:
        raise PathError(f"{source}: net {undriven[0]} in the fan-in of {path.end} has no driver")
    rising = 1 if path.edge == "rise" else 0
    first, matching, found = None, None, 0
    for number in range(2 ** len(inputs)):
        vector = {port: (number >> (len(inputs) - 1 - place)) & 1 for place, port in enumerate(inputs)}
        known = CONSTANTS | {design.net(port): level for port, level in vector.items()}
        before = _evaluate(order, functions, known | {start: 0 if path.launch == "rise" else 1})
        after = _evaluate(order, functions, known | {start: 1 if path.launch == "rise" else 0})
        if (all(before[net] != after[net] for net in on_path)
                and all(before[net] == after[net] for net in side)):
            found += 1
            first = vector if first is None else first
            if matching is None and after[on_path[-1]] == rising:
                matching = vector
    if not found:
        return None
    return Sensitized(path, tuple(inputs), tuple((first if matching is None else matching).items()), found)


def longest_paths(design, functions, ends, mapped, source):
    """Per launch edge, the longest listed paths that a vector sensitizes, at most paths_per_launch of them,
    longest first by OpenSTA's own arrival, with the listed paths that no vector sensitizes and the count of
    distinct paths examined. OpenSTA lists at most listed_paths for each end edge. Where such a list is full
    and its shortest path is longer than the last path kept, or fewer paths than paths_per_launch were kept,
    a longer path may lie beyond the list, so the choice is undecided and fails."""
    drivers = drivers_of(design, functions)
    keep = mapped["paths_per_launch"]
    chosen = {}
    for launch in EDGE.values():
        # of ports that an assign joins to one net, the port that names the net ends the path
        listed = sorted((path for path in ends if path.launch == launch),
                        key=lambda path: (-path.with_sigma_ps, design.net(path.end) != path.end, path.index))
        kept, false, seen = [], [], set()
        for path in listed:
            key = path.pins[:-1] + (design.net(path.end),)
            if key in seen:
                continue
            seen.add(key)
            found = sensitize(design, functions, drivers, path, mapped["vector_limit"], source)
            if found is None:
                false.append(path)
                continue
            kept.append(found)
            if len(kept) == keep:
                break
        for edge in EDGE.values():
            own = [path.with_sigma_ps for path in listed if path.edge == edge]
            if len(own) >= mapped["listed_paths"] and (len(kept) < keep or min(own) > kept[-1].path.with_sigma_ps):
                raise PathError(f"{source}: the paths of the {launch} launch to a {edge} end fill OpenSTA's list "
                                f"of paths.mapped.listed_paths = {mapped['listed_paths']} before {keep} sensitized "
                                f"paths are certain, so the longest are undecided")
        if not kept:
            raise PathError(f"{source}: no path of the {launch} launch is sensitized by any vector")
        chosen[launch] = (kept, false, len(seen))
    return chosen


def mapped_case(config, corner_name, library, mapped, shared, workers=1):
    """The longest sensitized paths of each launch edge of a library's mapped netlist, each timed by OpenSTA
    with the start switching and the vector on the other inputs, and run in ngspice the same way."""
    netlist = mapped_netlist(mapped, library)
    design = read_verilog(netlist)
    functions = functions_of(config, design, corner_name)
    name = f"mapped-{Path(library).stem}"
    source = f"sta {name} on {Path(library).name}"
    loads = [(port, mapped["load_ff"]) for port in design.outputs]
    listing = shared | {"input": design.inputs[0], "inputs": list(design.inputs), "constants": [], "loads": loads,
                        "end_edges": list(EDGE.values()), "path_count": mapped["listed_paths"],
                        "group_count": mapped["listed_paths"]}
    ends = parse_sta(run_sta([library], netlist, design, listing), source)
    chosen = longest_paths(design, functions, ends, mapped, source)

    # one OpenSTA run a kept path, with its vector held
    summary, planned = {}, []
    for launch, (kept, false, examined) in chosen.items():
        summary[launch] = {"listed": sum(1 for path in ends if path.launch == launch), "examined": examined,
                           "false": [list(path.pins) for path in false], "kept": len(kept)}
        for rank, item in enumerate(kept, start=1):
            start = item.path.pins[0]
            vector = dict(item.vector)
            case = shared | {"name": name, "key": "paths.mapped", "source": config.source, "netlist": str(netlist),
                             "top": design.top, "input": start, "loads": loads,
                             "constants": [(port, vector.get(port, 0)) for port in design.inputs if port != start],
                             "launches": [launch], "ends": [item.path.end], "group_count": shared["path_count"]}
            where = f"{source}, {launch} path {rank} from {start}"
            found = parse_sta(run_sta([library], netlist, design, case), where, (launch,))
            for path in found:
                if path.end != item.path.end:
                    raise PathError(f"{where}: OpenSTA times path {path.launch} {path.index} to {path.end}, not "
                                    f"{item.path.end}")
            if len(found) > shared["path_count"]:
                raise PathError(f"{where}: {len(found)} paths reach {item.path.end}, more than paths.path_count = "
                                f"{shared['path_count']}")
            logic = logic_of(design, functions, case["constants"], start)
            decks = [entry for entry in launches_of(design, found, logic, where) if entry.edge == launch]
            planned.append((rank, item, case, found, logic, decks, where))

    # ngspice, one deck a kept path
    jobs = [(config, design, corner_name, decks, case) for _, _, case, _, _, decks, _ in planned]
    if workers > 1:
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers,
                                                    mp_context=multiprocessing.get_context("spawn")) as pool:
            results = list(pool.map(_simulate_job, jobs))
    else:
        results = [_simulate_job(job) for job in jobs]

    rows = []
    for (rank, item, case, found, logic, _, where), (arrivals, crossings, _) in zip(planned, results):
        timed = switching_ends(found, logic, crossings, shared["path_count"], where)
        case_rows, _ = compare(name, timed, arrivals, shared["limit_pct"])
        for row in case_rows:
            row.update({"rank": rank, "start": case["input"], "held": [list(pair) for pair in item.vector],
                        "vectors": item.found, "listed_path": list(item.path.pins),
                        "listed_sta_ps": item.path.arrival_ps, "rerouted": row["path"] != list(item.path.pins)})
        rows += case_rows
    return {"name": name, "netlist": str(netlist), "top": design.top, "listing": summary}, rows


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


def label(case, library):
    """A case with the library it ran on; a mapped netlist's name already holds it."""
    return case if not library or library in case else f"{case} on {library}"


def describe(row, corner):
    launch = (f"{row['launch']} launch at {row['start']} (path {row['rank']})" if "rank" in row
              else f"{row['launch']} launch")
    return (f"{label(row['case'], row.get('library'))} at {corner}, {launch} to {row['end']} ({row['edge']}): "
            f"OpenSTA {row['sta_ps']:.2f} ps along the switching path, ngspice {row['ngspice_ps']:.2f} ps, "
            f"{row['error_pct']:+.2f} % (worst path {row['worst_sta_ps']:.2f} ps, {row['worst_error_pct']:+.2f} %)")


def case_rows(config, corner_name, case, library):
    """Every end of both launches of one case, timed on one library and run on the transistors of its flavour."""
    design, ends, logic, launches, source = timed_case(config, corner_name, case, library.files)
    arrivals, crossings, _ = simulate(config, design, corner_name, launches, case)
    timed = switching_ends(ends, logic, crossings, case["path_count"], source)
    rows, _ = compare(case["name"], timed, arrivals, case["limit_pct"])
    return rows


def check(config, corner_name, libraries, work, design=mapping.DESIGN, workers=1, cases_only=False):
    """Every case at one corner with each library alone, its netlist in the library's flavour, every end of both
    launches, then the longest paths of the netlist mapped onto each library. A case, or the mapping, that needs
    a cell that the library leaves out does not run with it and is returned as blocked."""
    mapped = mapped_settings(config)
    runs, blocked = [], []
    for library in libraries:
        for case in settings_of(config):
            own = flavoured_case(case, library.flavour, work)
            found = presence.block(library, case["name"], needed_cells(own))
            if found:
                blocked.append(found)
            else:
                runs.append((library, own))
        if cases_only:
            continue
        found = presence.block(library, *mapping.needs(design, library.flavour))
        if found:
            blocked.append(found)
            continue
        mapped_netlist(mapped, library.file)
        runs.append((library, None))

    found = []
    for library, case in runs:
        if case is None:
            case, rows = mapped_case(config, corner_name, library.file, mapped, shared_settings(config), workers)
        else:
            rows = case_rows(config, corner_name, case, library)
        for row in rows:
            row.update(library=library.name, flavour=library.flavour)
        found.append((case | {"library": library.name}, rows))
    report = corner_report(corner_name, [library.summary() for library in libraries], found,
                           config.number("paths.limit_pct"), [item.summary() for item in blocked])
    report["cases_only"] = cases_only
    return report, blocked


def corner_report(corner_name, libraries, found, limit_pct, blocked=()):
    """Rows of every case at one corner, with the worst of each case and the worst of them all, and the cases
    that a library could not run."""
    cases = [{"case": case["name"], "library": case.get("library"), "netlist": case["netlist"], "top": case["top"],
              "worst": worst_of(rows)} | ({"listing": case["listing"]} if "listing" in case else {})
             for case, rows in found]
    rows = [row for _, case_rows in found for row in case_rows]
    return {"corner": corner_name, "libraries": list(libraries), "cases": cases, "rows": rows,
            "worst": worst_of(rows) if rows else None, "limit_pct": limit_pct, "blocked": list(blocked)}


def write_report(report, path):
    files.write_atomic(Path(path), json.dumps(report, indent=1, sort_keys=True))


def paths_report(reports, run):
    """Every end of every case at every corner and launch, OpenSTA beside ngspice, with the library of each."""
    if not reports:
        raise PathError("no corner to report")
    limit = reports[0]["limit_pct"]
    names = list(dict.fromkeys(case["case"] for report in reports for case in report["cases"]))
    lines = [f"# Timed paths of run {run}", "",
             f"Written by `irva paths --report` (`irva/paths.py`) in the run named `{run}`. Each case's netlist is "
             "timed by OpenSTA on each library below alone, with its cells renamed to the library's flavour, and "
             "run in ngspice on the transistors of that flavour, one deck a launch edge. The error is OpenSTA over "
             "ngspice, less one.", "",
             f"`sta_ps` and `error_pct` are OpenSTA's arrival along the path that switches the end in ngspice, and "
             f"every end of both launch edges must lie within {limit:g} % of ngspice on it. `worst_sta_ps` and "
             "`worst_error_pct` are OpenSTA's worst path to the end, which takes the later input of a reconvergent "
             "gate where the gate switches on the earlier one. They are given for information and are not judged.",
             "", "| corner | library | flavour | files |", "|---|---|---|---|"]
    mapped = [(report["corner"], row) for report in reports for row in report["rows"] if "rank" in row]
    for report in reports:
        for library in report["libraries"]:
            lines.append(f"| {report['corner']} | {library['name']} | {library['flavour']} | "
                         f"{', '.join(f'`{path}`' for path in library['files'])} |")
    missing = [(item["flavour"], report["corner"]) for report in reports for item in report.get("missing", [])]
    for flavour in dict.fromkeys(flavour for flavour, _ in missing):
        corners = [corner for own, corner in missing if own == flavour]
        lines += ["", f"No library of flavour {flavour} at {presence.joined(corners)}. Every cell of it is left out "
                      f"and stands on `signoff/pending`, so nothing was timed with that flavour."]
    lines += ["", "## Worst end", "",
              "| case | library | corner | launch | end | edge | sta_ps | ngspice_ps | error_pct | within |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        for report in reports:
            for case in report["cases"]:
                if case["case"] == name:
                    lines.append(_report_line(case["worst"], report["corner"]))
    lines += ["", "## Every end", "",
              "| case | library | corner | launch | end | edge | stages | sta_ps | ngspice_ps | error_pct | within | "
              "worst_sta_ps | worst_error_pct |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    switches = []
    for name in names:
        for report in reports:
            for row in sorted((row for row in report["rows"] if row["case"] == name and "rank" not in row),
                              key=lambda row: (_library_order(report, row), row["launch"], row["end"])):
                lines.append(_report_line(row, report["corner"], stages=True)
                             + f" {row['worst_sta_ps']:.2f} | {row['worst_error_pct']:+.2f} |")
                switches += [(report["corner"], row, switch) for switch in row["switches"]]
    if mapped:
        lines += _mapped_lines(reports, mapped)
    skipped = [report["corner"] for report in reports if report.get("cases_only")]
    if skipped:
        lines += ["", f"The mapped netlists were not timed at {', '.join(skipped)} (`--cases-only`)."]
    lines += ["", "## Blocked cases", ""]
    blocked = [(report["corner"], item) for report in reports for item in report.get("blocked", [])]
    if blocked:
        lines += ["A case that needs a cell that a library leaves out does not run with that library, and the "
                  "presence row of that cell on `signoff/pending` names the case. The mapping is blocked by a "
                  "missing cell that the design places by hand or that ABC needs, and its netlist is then not "
                  "timed.", "", "| corner | case | library | left out |", "|---|---|---|---|"]
        lines += [f"| {corner} | {item['case']} | {item['library']} | {', '.join(item['cells'])} |"
                  for corner, item in blocked]
    else:
        lines.append("Every library holds every cell that each case needs.")
    switches += [(corner, row, switch) for corner, row in mapped for switch in row["switches"]]
    lines += ["", "## Gates with more than one switching input", ""]
    if switches:
        lines += ["Each input is given with its last 50 % crossing in ngspice, in ps after the input port's.", "",
                  "| case | library | corner | launch | end | instance | switched by | inputs |",
                  "|---|---|---|---|---|---|---|---|"]
        for corner, row, switch in switches:
            inputs = ", ".join(f"{pin} ({net}) {time:.2f}" for pin, net, time in switch["inputs"])
            lines.append(f"| {row['case']} | {row.get('library', '')} | {corner} | {row['launch']} | {row['end']} | "
                         f"{switch['instance']} | {switch['pin']} | {inputs} |")
    else:
        lines.append("No switching path passes a gate with more than one switching input.")
    misses = [(report["corner"], row) for report in reports for row in report["rows"] if not row["passes"]]
    lines += ["", f"{len(misses)} of {sum(len(report['rows']) for report in reports)} ends miss {limit:g} %."
              if misses else f"Every end is within {limit:g} %.", ""]
    return "\n".join(lines)


def _library_order(report, row):
    order = [library["name"] for library in report["libraries"]]
    return order.index(row["library"]) if row.get("library") in order else len(order)


def _mapped_lines(reports, mapped):
    lines = ["", "## Mapped netlists", "",
             "Each library's mapped netlist is timed on that library alone. For each launch edge, OpenSTA lists the "
             "longest paths from any input without constants, and each distinct path in turn is searched for a "
             "vector of the inputs in the fan-in of its side pins that switches every net on the path while every "
             "side pin holds its level. A path with no such vector is false and skipped. The longest sensitized "
             "paths are kept and each runs with its start switching, the inputs of its vector held as given, and "
             "every other input held at 0. `vectors` counts the vectors that sensitize the path.", "",
             "| case | corner | launch | listed | distinct examined | false | kept |", "|---|---|---|---|---|---|---|"]
    for report in reports:
        for case in report["cases"]:
            for launch, listing in case.get("listing", {}).items():
                lines.append(f"| {case['case']} | {report['corner']} | {launch} | {listing['listed']} | "
                             f"{listing['examined']} | {len(listing['false'])} | {listing['kept']} |")
    lines += ["", "| case | corner | launch | rank | start | end | edge | stages | held | vectors | sta_ps | "
              "ngspice_ps | error_pct | within |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, row in mapped:
        held = " ".join(f"{port}={level}" for port, level in row["held"]) or "none"
        lines.append(f"| {row['case']} | {corner} | {row['launch']} | {row['rank']} | {row['start']} | {row['end']} | "
                     f"{row['edge']} | {row['stages']} | {held} | {row['vectors']} | {row['sta_ps']:.2f} | "
                     f"{row['ngspice_ps']:.2f} | {row['error_pct']:+.2f} | {'yes' if row['passes'] else 'no'} |")
    false = [(report["corner"], case["case"], launch, pins) for report in reports for case in report["cases"]
             for launch, listing in case.get("listing", {}).items() for pins in listing["false"]]
    if false:
        lines += ["", "False paths, longest first:", ""]
        lines += [f"- {case} {corner} {launch}: {route(pins)}" for corner, case, launch, pins in false]
    rerouted = [(corner, row) for corner, row in mapped if row["rerouted"]]
    if rerouted:
        lines += ["", "Paths whose end switched along another route in ngspice, compared along that route:", ""]
        lines += [f"- {row['case']} {corner} {row['launch']} path {row['rank']}: listed {route(row['listed_path'])}, "
                  f"switched along {route(row['path'])}" for corner, row in rerouted]
    return lines


def _report_line(row, corner, stages=False):
    return (f"| {row['case']} | {row.get('library', '')} | {corner} | {row['launch']} | {row['end']} | "
            f"{row['edge']} | "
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


def path_sigma(config, corner_name, library, run, workers, work):
    """Path sigma of every case on one library of flavour R. Another flavour is refused, because a row of
    signoff/pending that holds a miss names no flavour. A case that needs a cell that the library leaves out
    does not run and is returned as blocked."""
    if library.flavour != SIGMA_FLAVOUR:
        raise PathError(f"{library.name}: path sigma runs on flavour {SIGMA_FLAVOUR} alone, not "
                        f"{library.flavour}; its rows on signoff/pending ({SIGMA_ROW}CASE-LAUNCH-END) name no flavour")
    cases, blocked = [], []
    for case in settings_of(config):
        own = flavoured_case(case, library.flavour, work)
        found = presence.block(library, case["name"], needed_cells(own))
        if found:
            blocked.append(found)
        else:
            cases.append(case_sigma(config, corner_name, library.files, own, workers))
    return {"run": run, "corner": corner_name, "library": library.name, "flavour": library.flavour,
            "libraries": [str(path) for path in library.files],
            "samples": config.count("montecarlo.montecarlo_samples"), "level": config.number("montecarlo.confidence"),
            "cases": cases, "blocked": [item.summary() for item in blocked]}, blocked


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
    # the rows of a blocked case stay until it runs again
    kept = tuple(f"{SIGMA_ROW}{item['case']}-" for item in result.get("blocked", []))
    remove = [key for key in pending if key.startswith(SIGMA_ROW) and not key.startswith(kept)
              and not any(gates.listed({key: ""}, found) for found in needed)]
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
             f"`{SIGMA_ROW}CASE-LAUNCH-END`. Path sigma runs on flavour {SIGMA_FLAVOUR} alone, because such a row "
             f"names no flavour.", ""]
    if result.get("blocked"):
        lines += [f"Not run, because a case needs cells that `{result['library']}` leaves out: "
                  + "; ".join(f"{item['case']} ({', '.join(item['cells'])})" for item in result["blocked"]) + ".",
                  ""]
    lines += ["| case | transistors | decks | cached |", "|---|---|---|---|"]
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
