import itertools
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import sympy
from liberty.parser import parse_liberty
from liberty.types import parse_boolean_function

from .liberty import SIGMA_TABLES, group_label

TOLERANCE = 1e-3  # relative
AXIS_MATCH = 1e-5  # relative, covers OpenSTA's single precision
SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "readback.tcl"
SLEW_AXIS = "input_net_transition"
LOAD_AXIS = "total_output_net_capacitance"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Row:
    cell: str
    group: str
    table: str
    slew: float
    load: float
    record: float
    read: float | None
    passes: bool

    @property
    def deviation(self):
        if self.read is None:
            return None
        if self.record == 0:
            return 0.0 if self.read == 0 else float("inf")
        return abs(self.read - self.record) / abs(self.record)


@dataclass
class Reading:
    reader: str
    rows: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return bool(self.rows) and not self.problems and all(row.passes for row in self.rows)

    @property
    def verdict(self):
        return "PASS" if self.passed else "FAIL"

    def compare(self, cell, group, table, slew, load, record, read):
        passes = read is not None and abs(read - record) <= TOLERANCE * abs(record)
        self.rows.append(Row(cell, group, table, slew, load, record, read, passes))

    def worst(self):
        """Row that deviates most; a row never read counts as the worst."""
        if not self.rows:
            return None
        return max(self.rows, key=lambda row: float("inf") if row.deviation is None else row.deviation)

    def summary(self):
        lines = [f"{self.reader}: {self.verdict}, {len(self.rows)} entries, "
                 f"{sum(not row.passes for row in self.rows)} off by more than {TOLERANCE:.1%}"]
        worst = self.worst()
        if worst is not None:
            read = "missing" if worst.read is None else f"{worst.read:.6g} ({worst.deviation:.3%})"
            lines.append(f"  worst {worst.cell} {worst.group} {worst.table} at {worst.slew:g} ps, {worst.load:g} fF: "
                         f"record {worst.record:.6g}, read {read}")
        if not self.rows:
            lines.append("  no entries were read")
        lines += [f"  {problem}" for problem in self.problems]
        return "\n".join(lines)


def gate(library_path, records):
    return [read_liberty_parser(library_path, records), read_opensta(library_path, records)]


# SHARED

def _name(argument):
    return str(argument).strip().strip('"')


def same_when(first, second):
    if not first or not second:
        return not first and not second
    try:
        difference = sympy.Xor(parse_boolean_function(first), parse_boolean_function(second))
    except Exception:
        return " ".join(first.split()) == " ".join(second.split())
    return sympy.satisfiable(difference) is False


def _position(axis, value):
    for index, point in enumerate(axis):
        if abs(point - value) <= AXIS_MATCH * max(abs(value), abs(point)):
            return index
    return None


def _floats(text):
    return [float(part) for part in str(text).replace("\\\n", "").strip().strip('"').split(",")]


def _expected(record):
    """Every sigma entry of a record as (group, table, slew index, load index)."""
    for group in record["groups"]:
        sigma = group["sigma"]
        if sigma is None:
            continue
        for table in SIGMA_TABLES:
            for i, j in itertools.product(range(len(sigma["slews_ps"])), range(len(sigma["loads_ff"]))):
                yield group, table, i, j


# LIBERTY-PARSER

def read_liberty_parser(library_path, records):
    reading = Reading("liberty-parser")
    try:
        library = parse_liberty(Path(library_path).read_text())
    except Exception as error:
        reading.problems.append(f"{library_path}: liberty-parser cannot read it ({error})")
        return reading
    templates = {_name(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}

    for record in records:
        cell_name = record["cell"]
        cells = [cell for cell in library.get_groups("cell") if cell.args and _name(cell.args[0]) == cell_name]
        if len(cells) != 1:
            reading.problems.append(f"{cell_name}: found {len(cells)} times in the library")
            for group, table, i, j in _expected(record):
                _missing(reading, record, group, table, i, j)
            continue
        timings = [(_name(pin.args[0]), timing) for pin in cells[0].get_groups("pin") for timing in pin.get_groups("timing")]

        used = set()
        for group in record["groups"]:
            label = group_label(group)
            matches = [index for index, (pin, timing) in enumerate(timings)
                       if pin == group["output"] and _name(timing.get("related_pin")) == group["related_pin"]
                       and _name(timing.get("timing_sense")) == group["timing_sense"]
                       and same_when(_name(timing["when"]) if timing.get("when") is not None else None, group["when"])]
            if len(matches) != 1:
                reading.problems.append(f"{cell_name} {label}: found {len(matches)} timing groups in the library")
            used.update(matches)
            timing = timings[matches[0]][1] if len(matches) == 1 else None
            if group["sigma"] is None:
                if timing is not None and any(sub.group_name.startswith("ocv_sigma") for sub in timing.groups):
                    reading.problems.append(f"{cell_name} {label}: the record has no sigma, the library has ocv_sigma tables")
                continue
            for table in SIGMA_TABLES:
                _read_table(reading, record, group, table, timing, templates)

        for index, (pin, timing) in enumerate(timings):
            if index not in used:
                reading.problems.append(f"{cell_name}: library timing group {_name(timing.get('related_pin'))}->{pin} "
                                        f"is not in the record")
    return reading


def _missing(reading, record, group, table, i, j):
    sigma = group["sigma"]
    reading.compare(record["cell"], group_label(group), table, sigma["slews_ps"][i], sigma["loads_ff"][j],
                    sigma[table][i][j], None)


def _read_table(reading, record, group, table, timing, templates):
    sigma = group["sigma"]
    where = f"{record['cell']} {group_label(group)} {table}"
    found = timing.get_groups(table) if timing is not None else []
    values = None
    if len(found) != 1:
        reading.problems.append(f"{where}: found {len(found)} tables in the library")
    else:
        values = _table_values(reading, found[0], templates, where)

    for i, j in itertools.product(range(len(sigma["slews_ps"])), range(len(sigma["loads_ff"]))):
        slew, load = sigma["slews_ps"][i], sigma["loads_ff"][j]
        read = None
        if values is not None:
            slews, loads, lookup = values
            row, column = _position(slews, slew), _position(loads, load)
            if row is None or column is None:
                reading.problems.append(f"{where}: no entry at {slew:g} ps, {load:g} fF")
            else:
                read = lookup(row, column)
        reading.compare(record["cell"], group_label(group), table, slew, load, sigma[table][i][j], read)


def _table_values(reading, table, templates, where):
    """Slew axis, load axis and a lookup by (slew index, load index), read by the table's own indices."""
    if _name(table.get("sigma_type")) != "early_and_late":
        reading.problems.append(f"{where}: sigma_type is {table.get('sigma_type')}, not early_and_late")
    template = templates.get(_name(table.args[0])) if table.args else None
    if template is None:
        reading.problems.append(f"{where}: template {table.args} is not in the library")
        return None
    variables = (_name(template.get("variable_1")), _name(template.get("variable_2")))
    if sorted(variables) != sorted((SLEW_AXIS, LOAD_AXIS)):
        reading.problems.append(f"{where}: template variables are {variables}")
        return None
    try:
        indices = []
        for key in ("index_1", "index_2"):
            source = table if key in table else template
            indices.append(_floats(source[key][0]))
        matrix = [_floats(row) for row in table["values"]]
    except (TypeError, ValueError, IndexError) as error:
        reading.problems.append(f"{where}: cannot read its numbers ({error})")
        return None
    if len(matrix) != len(indices[0]) or any(len(row) != len(indices[1]) for row in matrix):
        reading.problems.append(f"{where}: values are not {len(indices[0])} by {len(indices[1])}")
        return None
    if variables[0] == SLEW_AXIS:
        return indices[0], indices[1], lambda row, column: matrix[row][column]
    return indices[1], indices[0], lambda row, column: matrix[column][row]


# OPENSTA

def _port(instance, pin):
    return f"{instance}_{pin}"


def _pairs(instance, pins):
    return " ".join(f"{{{pin} {_port(instance, pin)}}}" for pin in pins)


def _plan(records, library_path, folder):
    instances = {}
    module_ports, declarations, cells = [], [], []
    checks = []
    for record in records:
        instance = f"u_{record['cell']}"
        instances[instance] = record
        inputs = sorted(record["pins"])
        outputs = sorted({group["output"] for group in record["groups"]})
        points = sorted({(slew, load) for group in record["groups"] if group["sigma"] is not None
                         for slew in group["sigma"]["slews_ps"] for load in group["sigma"]["loads_ff"]})
        connections = ", ".join(f".{pin}({_port(instance, pin)})" for pin in inputs + outputs)
        module_ports += [_port(instance, pin) for pin in inputs + outputs]
        declarations += [f"  input {_port(instance, pin)};" for pin in inputs]
        declarations += [f"  output {_port(instance, pin)};" for pin in outputs]
        cells.append(f"  {record['cell']} {instance} ({connections});")
        point_text = " ".join(f"{{{slew!r} {load!r}}}" for slew, load in points)
        checks.append(f"  {{{instance} {{{_pairs(instance, inputs)}}} {{{_pairs(instance, outputs)}}} {{{point_text}}}}}")

    netlist = Path(folder) / "readback.v"
    netlist.write_text("module irva_readback (" + ", ".join(module_ports) + ");\n"
                       + "\n".join(declarations + cells) + "\nendmodule\n")
    plan = Path(folder) / "plan.tcl"
    for path in (Path(library_path).resolve(), netlist):
        if re.search(r"[{}\s]", str(path)):
            raise ValueError(f"path {path} cannot be passed to Tcl")
    plan.write_text(f"set liberty_file {{{Path(library_path).resolve()}}}\n"
                    f"set netlist_file {{{netlist}}}\n"
                    "set top_module irva_readback\n"
                    "set checks {\n" + "\n".join(checks) + "\n}\n")
    return plan, instances


def run_opensta(library_path, records):
    """OpenSTA's output for the read-back plan, with the instance of each record."""
    with tempfile.TemporaryDirectory(prefix="irva-readback-") as folder:
        plan, instances = _plan(records, library_path, folder)
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                                env={**os.environ, "IRVA_READBACK_PLAN": str(plan)}, cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result, instances


IGNORED = [re.compile(pattern) for pattern in (
    r"^$", r"^irva read_liberty done$", r"^Library: \S+$", r"^Cell: \S+$", r"^Arc sense: \w+$", r"^Arc type: \w+$",
    rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$", r"^v\s+-+$", rf"^\|(\s+{NUMBER})+$", rf"^{NUMBER} \|(\s+{NUMBER})+$",
    rf"^Table value = {NUMBER}$", rf"^PVT scale factor = {NUMBER}$", rf"^(Delay|Slew) = {NUMBER}$",
    rf"^Driver waveform slew = {NUMBER}$", r"^\.+$",
)]
POINT = re.compile(rf"^irva point (\S+) ({NUMBER}) ({NUMBER})$")
EDGE = re.compile(r"^irva edge (\S+) (\S+) (\S+) (\w+) when ?(.*)$")
ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
AXIS = re.compile(rf"^(?:-------|\|)\s+(\w+) = ({NUMBER})$")
SIGMA = re.compile(rf"^(Delay|Slew) sigma\((early|late)\) = ({NUMBER})$")
TABLES = {("Delay", "^"): "ocv_sigma_cell_rise", ("Delay", "v"): "ocv_sigma_cell_fall",
          ("Slew", "^"): "ocv_sigma_rise_transition", ("Slew", "v"): "ocv_sigma_fall_transition"}


def read_opensta(library_path, records):
    reading = Reading("OpenSTA")
    records = [record for record in records if any(group["sigma"] is not None for group in record["groups"])]
    if not records:
        reading.problems.append("no record carries sigma")
        return reading
    try:
        result, instances = run_opensta(library_path, records)
    except (OSError, ValueError) as error:
        reading.problems.append(f"cannot run sta ({error})")
        return reading
    parse_opensta(reading, result.stdout, instances)
    if result.returncode != 0:
        reading.problems.append(f"sta ended with status {result.returncode}")
    return reading


def parse_opensta(reading, output, instances):
    point = edge = arc = None
    axes = {}
    seen = set()
    finished = False
    for number, line in enumerate(output.splitlines(), 1):
        line = line.rstrip()
        if finished:
            reading.problems.append(f"OpenSTA line {number} after the end: {line}")
        elif line == "irva done":
            finished = True
        elif line.startswith(("Warning", "Error", "irva error")):
            reading.problems.append(f"OpenSTA: {line}")
        elif match := POINT.match(line):
            point = (match.group(1), float(match.group(2)), float(match.group(3)))
            edge = arc = None
        elif match := EDGE.match(line):
            edge = _edge_group(reading, instances, *match.groups())
            arc = None
        elif match := ARC.match(line):
            arc = match.group(4)
            axes = {}
        elif match := AXIS.match(line):
            axes[match.group(1)] = float(match.group(2))
        elif match := SIGMA.match(line):
            if point is None or edge is None or arc is None:
                reading.problems.append(f"OpenSTA line {number} comes before its point or arc: {line}")
                continue
            _sigma_row(reading, instances, point, edge, TABLES[(match.group(1), arc)], match.group(2),
                       float(match.group(3)), axes, seen)
            axes = {}
        elif not any(pattern.match(line) for pattern in IGNORED):
            reading.problems.append(f"OpenSTA line {number} not understood: {line}")
    if not finished:
        reading.problems.append("OpenSTA stopped before the end of the plan")

    # entries that OpenSTA never printed
    for record in instances.values():
        for group, table, i, j in _expected(record):
            for side in ("early", "late"):
                if (record["cell"], id(group), table, side, i, j) not in seen:
                    sigma = group["sigma"]
                    reading.compare(record["cell"], group_label(group), f"{table} {side}", sigma["slews_ps"][i],
                                    sigma["loads_ff"][j], sigma[table][i][j], None)


def _edge_group(reading, instances, instance, source, target, sense, when):
    record = instances.get(instance)
    if record is None:
        reading.problems.append(f"OpenSTA reports unknown instance {instance}")
        return None
    matches = [group for group in record["groups"] if group["output"] == target and group["related_pin"] == source
               and group["timing_sense"] == sense and same_when(when.strip() or None, group["when"])]
    if len(matches) != 1:
        reading.problems.append(f"{record['cell']}: OpenSTA arc {source}->{target} {sense}"
                                + (f" when {when}" if when else "") + f" matches {len(matches)} record groups")
        return None
    return matches[0]


def _sigma_row(reading, instances, point, group, table, side, value, axes, seen):
    instance, slew, load = point
    record = instances[instance]
    sigma = group["sigma"]
    if sigma is None:
        reading.problems.append(f"{record['cell']} {group_label(group)}: OpenSTA prints a sigma the record does not have")
        return
    if (SLEW_AXIS not in axes or LOAD_AXIS not in axes
            or _position([axes[SLEW_AXIS]], slew) is None or _position([axes[LOAD_AXIS]], load) is None):
        reading.problems.append(f"{record['cell']} {group_label(group)} {table}: OpenSTA looked up {axes}, "
                                f"not {slew:g} ps and {load:g} fF")
        return
    i, j = _position(sigma["slews_ps"], slew), _position(sigma["loads_ff"], load)
    if i is None or j is None:
        return
    seen.add((record["cell"], id(group), table, side, i, j))
    reading.compare(record["cell"], group_label(group), f"{table} {side}", slew, load, sigma[table][i][j], value)
