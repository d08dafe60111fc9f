import itertools
import math
import re
from collections import Counter
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import kit
from .kit import KitError

# a gate behind its threshold shift source: the gate net plus the shift
SHIFT_NODE = "__dvt_"


SUPPLIES = ("VDD", "VSS")


@dataclass
class Finger:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    length_m: float
    nfin: int
    length_text: str = ""  # as written in the kit netlist, for the deck's own area law
    nfin_text: str = ""


@dataclass
class Transistor:
    name: str
    polarity: str
    gate: str
    drain: str
    source: str
    length_nm: float
    nfin: int
    fingers: list = field(default_factory=list)
    length_text: str = ""
    nfin_texts: list = field(default_factory=list)

    @property
    def parameter(self):
        return f"dvt_{self.name}"


@dataclass
class Cell:
    name: str
    flavour: str
    ports: list
    transistors: list
    kit_text: str
    instrumented_text: str

    def transistor(self, name):
        for transistor in self.transistors:
            if transistor.name == name:
                return transistor
        raise KitError(f"{self.name} has no transistor {name}")

    @property
    def inputs(self):
        return [port for port in self.ports if port not in SUPPLIES and port != "Y"]


def sigma_volts(sigma0_volts, lmin_nm, transistor):
    """Area law of Variability-Aware Static Latch Modeling, Section 2.2, with fins for width."""
    return sigma0_volts * math.sqrt(lmin_nm * 1.0 / (transistor.length_nm * transistor.nfin))


# SPICE READING

class Line(str):
    """A logical line of a kit file, with the file and the number of its first physical line."""

    def __new__(cls, text, source, number):
        line = super().__new__(cls, text)
        line.source = source
        line.number = number
        return line

    @property
    def where(self):
        return f"{self.source}:{self.number}"


def _logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            last = lines[-1]
            lines[-1] = Line(last + " " + raw[1:].strip(), last.source, last.number)
        else:
            lines.append(Line(raw.rstrip(), source, number))
    return lines


@lru_cache(maxsize=8)
def _netlist_blocks(path, mtime):
    blocks = {}
    current = None
    for line in _logical_lines(kit.read_text(path), path):
        head = line.split()[:2]
        if head and head[0].lower() == ".subckt" and len(head) == 2:
            current = head[1]
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if line.strip().lower().startswith(".ends"):
                current = None
    return blocks


def _blocks(path):
    return _netlist_blocks(str(path), Path(path).stat().st_mtime_ns)


NUMBER = kit.NUMBER
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}


def _number(text, line):
    match = NUMBER.fullmatch(text)
    if not match:
        raise KitError(f"{line.where}: cannot read the number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def _count(text, line):
    if not re.fullmatch(r"[1-9]\d*", text):
        raise KitError(f"{line.where}: nfin must be a positive whole number, not '{text}'")
    return int(text)


def check_values(block):
    """Every resistor and capacitor value and every device length and fin count of a block must read whole."""
    for line in block:
        words = line.split("$")[0].split()
        if not words:
            continue
        if re.fullmatch(r"[rRcC]\w*", words[0]):
            if len(words) < 4:
                raise KitError(f"{line.where}: element line without a value: {line.strip()}")
            if _number(words[3], line) <= 0:
                raise KitError(f"{line.where}: value {words[3]} is not positive")
        elif re.fullmatch(r"M\w+", words[0]):
            parameters = _parameters(words[6:])
            for key in ("l", "w"):
                if key in parameters and _number(parameters[key], line) <= 0:
                    raise KitError(f"{line.where}: {key.upper()}={parameters[key]} is not positive")
            if "nfin" in parameters:
                _count(parameters["nfin"], line)


def _parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def _polarity(model, line):
    if model.lower().startswith("nmos"):
        return "n"
    if model.lower().startswith("pmos"):
        return "p"
    raise KitError(f"{line.where}: unknown device model {model}")


def read_fingers(block, cell):
    fingers = []
    for line in block:
        words = line.split("$")[0].split()
        if not words or not re.fullmatch(r"M\w+", words[0]):
            continue
        parameters = _parameters(words[6:])
        if "l" not in parameters or "nfin" not in parameters:
            raise KitError(f"{line.where}: {cell}: device line without L or nfin: {line}")
        fingers.append(Finger(
            name=words[0], drain=words[1], gate=words[2], source=words[3], bulk=words[4],
            model=words[5], polarity=_polarity(words[5], line),
            length_m=_number(parameters["l"], line), nfin=_count(parameters["nfin"], line),
            length_text=parameters["l"], nfin_text=parameters["nfin"]))
    if not fingers:
        raise KitError(f"{cell}: no transistors in the kit netlist")
    return fingers


def node_nets(block, cell):
    """Map each device node to its net by the PM_ subcircuit that it is a port of."""
    nets = {}
    for line in block:
        words = line.split()
        if not words or not words[0].lower().startswith("x_pm_"):
            continue
        match = re.fullmatch(r"PM_" + re.escape(cell) + r"%(\w+)", words[-1])
        if not match:
            raise KitError(f"{cell}: cannot read the net of {words[0]}")
        for node in words[2:-1]:
            if node in nets and nets[node] != match.group(1):
                raise KitError(f"{cell}: node {node} lies on two nets")
            nets[node] = match.group(1)
    return nets


def group_fingers(fingers, nets, cell):
    def net(node):
        if node in SUPPLIES:
            return node
        if node in nets:
            return nets[node]
        # nets without parasitics keep their extractor name (noxref_7)
        if node.startswith("noxref_"):
            return node
        raise KitError(f"{cell}: node {node} is on no PM_ net")

    groups = {}
    for finger in fingers:
        ends = tuple(sorted((net(finger.drain), net(finger.source))))
        key = (finger.polarity, net(finger.gate), ends, finger.length_m)
        groups.setdefault(key, []).append(finger)
    return groups


# CDL

def read_cdl(path, cell):
    lines = _logical_lines(kit.read_text(path), path)
    inside = False
    transistors = []
    ports = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if inside and words[0].upper() == ".ENDS":
            break
        if inside and words[0].upper().startswith("M"):
            parameters = _parameters(words[6:])
            if "l" not in parameters or "nfin" not in parameters:
                raise KitError(f"{line.where}: {cell}: CDL device line without l or nfin: {line}")
            transistors.append(dict(
                name=words[0], drain=words[1], gate=words[2], source=words[3],
                polarity=_polarity(words[5], line), length_m=_number(parameters["l"], line),
                nfin=_count(parameters["nfin"], line)))
    if ports is None:
        raise KitError(f"{cell}: not in the kit CDL {path}")
    return ports, transistors


def match_to_cdl(groups, cdl_transistors, ports, cell):
    sp_signature = []
    for (polarity, gate, ends, length), fingers in groups.items():
        sp_signature.append((polarity, gate, ends, round(length * 1e9, 3), sum(f.nfin for f in fingers)))
    if len(sp_signature) != len(cdl_transistors):
        raise KitError(f"{cell}: {len(sp_signature)} transistors in the netlist, "
                       f"{len(cdl_transistors)} in the CDL")

    fixed = set(ports) | set(SUPPLIES)
    sp_internal = sorted({n for s in sp_signature for n in (s[1], *s[2])} - fixed)
    cdl_internal = sorted({n for t in cdl_transistors for n in (t["gate"], t["drain"], t["source"])} - fixed)
    if len(sp_internal) != len(cdl_internal):
        raise KitError(f"{cell}: {len(sp_internal)} internal nets in the netlist, {len(cdl_internal)} in the CDL")

    def cdl_key(t, rename):
        ends = tuple(sorted((t["drain"], t["source"])))
        return (t["polarity"], rename(t["gate"]), tuple(sorted(rename(e) for e in ends)),
                round(t["length_m"] * 1e9, 3), t["nfin"])

    target = Counter(sp_signature)
    for permutation in itertools.permutations(sp_internal):
        mapping = dict(zip(cdl_internal, permutation))
        rename = lambda net: mapping.get(net, net)
        keys = [cdl_key(t, rename) for t in cdl_transistors]
        if Counter(keys) == target:
            return {key: t["name"] for key, t in zip(keys, cdl_transistors)}, mapping
    raise KitError(f"{cell}: the netlist's transistors (fingers grouped) do not match the CDL "
                   f"in polarity, nets and nfin sums")


# CELL

def read_cell(config, cell, flavour):
    full_name = kit.cell_name(cell, flavour)
    netlist_path = kit.netlist_file(config, flavour)
    blocks = _blocks(netlist_path)
    if full_name not in blocks:
        raise KitError(f"{full_name}: not in the kit netlist {netlist_path}")
    block = blocks[full_name]
    port_words = block[0].split()[2:]
    fingers = read_fingers(block, full_name)
    nets = node_nets(block, full_name)
    groups = group_fingers(fingers, nets, full_name)

    cdl_ports, cdl_transistors = read_cdl(kit.cdl_file(config, flavour), full_name)
    if sorted(cdl_ports) != sorted(port_words):
        raise KitError(f"{full_name}: ports differ between netlist and CDL")
    names, mapping = match_to_cdl(groups, cdl_transistors, port_words, full_name)
    back = {sp: cdl for cdl, sp in mapping.items()}

    transistors = []
    for (polarity, gate, ends, length), members in groups.items():
        key = (polarity, gate, ends, round(length * 1e9, 3), sum(f.nfin for f in members))
        transistors.append(Transistor(
            name=names[key], polarity=polarity, gate=back.get(gate, gate),
            drain=back.get(ends[0], ends[0]), source=back.get(ends[1], ends[1]),
            length_nm=length * 1e9, nfin=key[4], fingers=[f.name for f in members],
            length_text=members[0].length_text, nfin_texts=[f.nfin_text for f in members]))
    transistors.sort(key=lambda t: _natural(t.name))

    helpers = [name for name in blocks if name.startswith(f"PM_{full_name}%")]
    for name in [full_name] + helpers:
        check_values(blocks[name])
    kit_text = _render(blocks, full_name, helpers, None)
    instrumented = _render(blocks, full_name, helpers, transistors)
    return Cell(full_name, flavour, port_words, transistors, kit_text, instrumented)


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def _render(blocks, full_name, helpers, transistors):
    """Kit subcircuit for ngspice: OSDI instance names start with N and W= is dropped."""
    out = []
    for helper in sorted(helpers):
        out.extend(blocks[helper])
        out.append("")
    owner = {}
    if transistors is not None:
        for transistor in transistors:
            for finger in transistor.fingers:
                owner[finger] = transistor
    for line in blocks[full_name]:
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt" and transistors is not None:
            parameters = " ".join(f"{t.parameter}=0" for t in transistors)
            out.append(f"{line} {parameters}")
            continue
        if not words or not re.fullmatch(r"M\w+", words[0]):
            out.append(line)
            continue
        kept = [word for word in words[1:] if not word.upper().startswith("W=")]
        if transistors is None:
            out.append("N" + words[0] + " " + " ".join(kept))
            continue
        transistor = owner[words[0]]
        inner = f"{kept[1]}{SHIFT_NODE}{words[0]}"
        kept[1] = inner
        out.append("N" + words[0] + " " + " ".join(kept))
        # nmos gate sits dvt below its net, pmos gate dvt above: positive is weaker for both
        if transistor.polarity == "n":
            out.append(f"vdvt_{words[0]} {words[2]} {inner} dc {{{transistor.parameter}}}")
        else:
            out.append(f"vdvt_{words[0]} {inner} {words[2]} dc {{{transistor.parameter}}}")
    return "\n".join(out) + "\n"
