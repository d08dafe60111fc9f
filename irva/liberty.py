import hashlib
import json
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty

from . import arcs, header, kit
from .kit import KitError

GENERATOR = "irva liberty"
NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMA_TABLES = ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
MEASURED_CAPACITANCES = tuple(f"{convention}_{edge}" for convention in ("whole", "transition", "threshold")
                              for edge in ("rise", "fall"))
KIT_PIN_ATTRIBUTES = ("direction", "function", "related_power_pin", "related_ground_pin")
QUOTED = ("function",)
CONTENT_PREFIX = b" * content:"
CONTENT_LINE = re.compile(rb" \* content: ([0-9a-f]{64})\n")
GROUP_HEAD = re.compile(r"\s*(?:/\*.*?\*/\s*)*(\w+)\s*\(\s*\"?([^)\"]*?)\"?\s*\)\s*\{", re.DOTALL)


class LibertyError(Exception):
    pass


def library_name(flavour, corner):
    return f"irva_asap7_{flavour}_{corner}"


def fragment_library_name(cell, corner):
    return f"irva_{cell}_{corner}"


def delay_template(cell):
    return f"irva_{cell}_delay"


def sigma_template(cell, position):
    return f"irva_{cell}_sigma" + (f"{position + 1}" if position else "")


def load_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"{path}: cannot read record ({error})") from error
    check_record(record, str(path))
    return record


# RECORD CHECKS

def check_record(record, source="record"):
    for key in ("cell", "corner", "run", "slews_ps", "loads_ff", "max_capacitance", "pins", "groups"):
        if key not in record:
            raise LibertyError(f"{source}: record has no '{key}'")
    name = f"{source} ({record['cell']})"
    _axis(record["slews_ps"], f"{name} slews_ps")
    _axis(record["loads_ff"], f"{name} loads_ff")
    _finite(record["max_capacitance"], f"{name} max_capacitance")
    for pin, values in record["pins"].items():
        for key in CAPACITANCES:
            if key not in values:
                raise LibertyError(f"{name}: pin {pin} has no {key}")
            _finite(values[key], f"{name} pin {pin} {key}")
        measured = values.get("measured")
        if not isinstance(measured, dict) or sorted(measured) != sorted(MEASURED_CAPACITANCES):
            raise LibertyError(f"{name}: pin {pin} needs the measured capacitance of every convention "
                               f"({', '.join(MEASURED_CAPACITANCES)})")
        for key, figures in measured.items():
            if not isinstance(figures, list) or len(figures) != 3:
                raise LibertyError(f"{name}: pin {pin} measured {key} must hold its mean, least and greatest value")
            for value in figures:
                _finite(value, f"{name} pin {pin} measured {key}")
    if not record["groups"]:
        raise LibertyError(f"{name}: record has no timing groups")
    with_sigma = {group.get("sigma") is not None for group in record["groups"]}
    if len(with_sigma) != 1:
        raise LibertyError(f"{name}: some timing groups carry sigma and some do not")
    for group in record["groups"]:
        for key in ("output", "related_pin", "timing_sense", "timing_type", "when", "tables", "sigma"):
            if key not in group:
                raise LibertyError(f"{name}: timing group has no '{key}'")
        label = f"{name} group {group_label(group)}"
        for table in NLDM_TABLES:
            _table(group["tables"].get(table), record["slews_ps"], record["loads_ff"], f"{label} {table}")
        sigma = group["sigma"]
        if sigma is not None:
            _axis(sigma.get("slews_ps"), f"{label} sigma slews_ps")
            _axis(sigma.get("loads_ff"), f"{label} sigma loads_ff")
            for table in SIGMA_TABLES:
                _table(sigma.get(table), sigma["slews_ps"], sigma["loads_ff"], f"{label} {table}")


def group_label(group):
    label = f"{group['related_pin']}->{group['output']} {group['timing_sense']}"
    return label + (f" when {group['when']}" if group.get("when") else "")


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{what} must be a finite number, not {value!r}")


def _axis(values, what):
    if not isinstance(values, list) or len(values) < 2:
        raise LibertyError(f"{what} must list at least two numbers")
    for value in values:
        _finite(value, what)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{what} must rise strictly")


def _table(rows, slews, loads, what):
    if not isinstance(rows, list) or len(rows) != len(slews):
        raise LibertyError(f"{what} must have {len(slews)} rows, one a slew")
    for row in rows:
        if not isinstance(row, list) or len(row) != len(loads):
            raise LibertyError(f"{what} must have {len(loads)} columns, one a load")
        for value in row:
            _finite(value, what)


# FORMATTING

def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"cannot write {value!r} as a Liberty number")
    return format(float(value), ".10g")


def _list(values):
    return ", ".join(_number(value) for value in values)


def _kit_value(value):
    text = str(value).strip().strip('"')
    if not text or '"' in text or ";" in text:
        raise LibertyError(f"kit value {value!r} cannot be written")
    return text


def _table_lines(name, template, slews, loads, rows, sigma, indent):
    inner = indent + "  "
    lines = [f"{indent}{name} ({template}) {{"]
    if sigma:
        lines.append(f"{inner}sigma_type : early_and_late;")
    lines.append(f'{inner}index_1 ("{_list(slews)}");')
    lines.append(f'{inner}index_2 ("{_list(loads)}");')
    lines.append(f"{inner}values ( \\")
    for index, row in enumerate(rows):
        end = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f'{inner}  "{_list(row)}"{end}')
    lines.append(f"{inner});")
    lines.append(f"{indent}}}")
    return lines


def _template_lines(name, slews, loads):
    return [
        f"  lu_table_template ({name}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_list(slews)}");',
        f'    index_2 ("{_list(loads)}");',
        "  }",
    ]


def _header_lines(head):
    simple = head.matched()
    lines = []
    for name in header.MATCHED:
        value = simple[name]
        if name == "default_operating_conditions":
            continue
        if name == "capacitive_load_unit":
            scale, unit = [part.strip() for part in value.split(",")]
            lines.append(f"  capacitive_load_unit ({scale}, {unit});")
        elif name.endswith("_unit"):
            lines.append(f'  {name} : "{value}";')
        else:
            lines.append(f"  {name} : {value};")
    for name, volts in head.voltage_map:
        lines.append(f"  voltage_map ({name}, {volts});")
    for group in head.operating_conditions:
        lines.extend(_reindent(group, "  "))
    lines.append(f"  default_operating_conditions : {simple['default_operating_conditions']};")
    return lines


def _reindent(text, indent):
    lines = []
    depth = 0
    for line in text.strip().splitlines():
        line = line.strip()
        if line.startswith("}"):
            depth -= 1
        if line:
            lines.append(indent + "  " * depth + line)
        if line.endswith("{"):
            depth += 1
    return lines


def _library_text(name, comment, header_lines, template_lines, cell_lines):
    lines = ["/*"] + [f" * {line}" if line else " *" for line in comment] + [" */", "", f"library ({name}) {{"]
    lines += header_lines + [""] + template_lines + [""] + cell_lines + ["}", ""]
    return "\n".join(lines)


# FRAGMENT

def sigma_grids(record):
    grids = []
    for group in record["groups"]:
        if group["sigma"] is not None:
            grid = (tuple(group["sigma"]["slews_ps"]), tuple(group["sigma"]["loads_ff"]))
            if grid not in grids:
                grids.append(grid)
    return grids


def cell_templates(record):
    cell = record["cell"]
    lines = _template_lines(delay_template(cell), record["slews_ps"], record["loads_ff"])
    for position, (slews, loads) in enumerate(sigma_grids(record)):
        lines += _template_lines(sigma_template(cell, position), slews, loads)
    return lines


def _key(output, related_pin, timing_sense, when):
    return (output, related_pin, timing_sense, " ".join(when.split()) if when else None)


def _matched_groups(record, cell_arcs):
    cell = record["cell"]
    kit_groups = {}
    for group in cell_arcs.groups:
        key = _key(group.output, group.related_pin, group.timing_sense, group.when)
        if key in kit_groups:
            raise LibertyError(f"{cell}: kit has two timing groups {group.name} ({group.timing_sense})")
        kit_groups[key] = group
    found = {}
    for group in record["groups"]:
        key = _key(group["output"], group["related_pin"], group["timing_sense"], group["when"])
        if key not in kit_groups:
            raise LibertyError(f"{cell}: record group {group_label(group)} has no kit counterpart")
        if key in found:
            raise LibertyError(f"{cell}: record group {group_label(group)} appears twice")
        if group["timing_type"] != kit_groups[key].timing_type:
            raise LibertyError(f"{cell}: record group {group_label(group)} is {group['timing_type']}, "
                               f"the kit's is {kit_groups[key].timing_type}")
        found[key] = group
    for key, group in kit_groups.items():
        if key not in found:
            raise LibertyError(f"{cell}: kit group {group.name} ({group.timing_sense}) is missing from the record")
    return found


def cell_lines(config, record):
    cell = record["cell"]
    try:
        cell_arcs = arcs.read_arcs(config, cell, record["corner"])
    except KitError as error:
        raise LibertyError(str(error)) from error
    kit_cell = cell_arcs.kit_cell
    groups = _matched_groups(record, cell_arcs)
    grids = sigma_grids(record)

    # pins of the record against the kit
    kit_pins = {pin.args[0].strip('"'): pin for pin in kit_cell.get_groups("pin")}
    inputs = [name for name, pin in kit_pins.items() if str(pin.get("direction")) == "input"]
    if sorted(record["pins"]) != sorted(inputs):
        raise LibertyError(f"{cell}: record pins {sorted(record['pins'])} differ from the kit's inputs {sorted(inputs)}")

    area = kit_cell.get("area")
    if area is None:
        raise LibertyError(f"{cell}: kit cell has no area")
    lines = [f"  cell ({cell}) {{", f"    area : {_kit_value(area)};"]

    for pg_pin in kit_cell.get_groups("pg_pin"):
        lines.append(f"    pg_pin ({pg_pin.args[0].strip(chr(34))}) {{")
        for attribute in pg_pin.attributes:
            value = _kit_value(attribute.value)
            if attribute.name == "voltage_name":
                value = f'"{value}"'
            lines.append(f"      {attribute.name} : {value};")
        lines.append("    }")

    for name, pin in kit_pins.items():
        lines.append(f"    pin ({name}) {{")
        for attribute in KIT_PIN_ATTRIBUTES:
            if pin.get(attribute) is not None:
                value = _kit_value(pin.get(attribute))
                lines.append(f'      {attribute} : "{value}";' if attribute in QUOTED else f"      {attribute} : {value};")
        if name in record["pins"]:
            values = record["pins"][name]
            # the largest slew measured, not the kit's, so no lookup runs past our own tables
            lines.append(f"      max_transition : {_number(max(record['slews_ps']))};")
            for attribute in CAPACITANCES:
                lines.append(f"      {attribute} : {_number(values[attribute])};")
        if name == cell_arcs.output:
            lines.append(f"      max_capacitance : {_number(record['max_capacitance'])};")
            for group in cell_arcs.groups:
                key = _key(group.output, group.related_pin, group.timing_sense, group.when)
                lines += _timing_lines(record, group, groups[key], grids)
        lines.append("    }")
    lines.append("  }")
    return lines


def _timing_lines(record, kit_group, group, grids):
    cell = record["cell"]
    lines = ["      timing () {", f'        related_pin : "{kit_group.related_pin}";',
             f"        timing_sense : {kit_group.timing_sense};", f"        timing_type : {kit_group.timing_type};"]
    if kit_group.when:
        lines.append(f'        when : "{kit_group.when}";')
    for table in NLDM_TABLES:
        lines += _table_lines(table, delay_template(cell), record["slews_ps"], record["loads_ff"],
                              group["tables"][table], False, "        ")
    sigma = group["sigma"]
    if sigma is not None:
        grid = (tuple(sigma["slews_ps"]), tuple(sigma["loads_ff"]))
        template = sigma_template(cell, grids.index(grid))
        for table in SIGMA_TABLES:
            lines += _table_lines(table, template, sigma["slews_ps"], sigma["loads_ff"], sigma[table], True, "        ")
    lines.append("      }")
    return lines


def write_fragment(config, record, path):
    check_record(record)
    cell, corner = record["cell"], record["corner"]
    try:
        head = header.kit_header(config, [cell], corner)
    except KitError as error:
        raise LibertyError(str(error)) from error
    if "inputs" not in record:
        raise LibertyError(f"{cell} {corner}: record has no 'inputs' digest")
    comment = [f"Generated by {GENERATOR}. Do not edit.", f"run: {record['run']}", f"cell: {cell}", f"corner: {corner}",
               f"inputs: {record['inputs']}"]
    name = fragment_library_name(cell, corner)
    rest = (_header_lines(head), cell_templates(record), cell_lines(config, record))
    digest = content_digest(_library_text(name, comment, *rest).encode())
    data = _library_text(name, comment + [f"content: {digest}"], *rest).encode()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)
    return path


# FRAGMENT READING

def fragment_inputs(path):
    """The inputs digest that a fragment was written with."""
    comment = first_comment(Path(path).read_text()) or ""
    match = re.search(r"inputs:\s*([0-9a-f]{64})", comment)
    if not match:
        raise LibertyError(f"{path}: fragment carries no inputs digest")
    return match.group(1)


def content_digest(data):
    """SHA-256 of a fragment's bytes with its content line left out."""
    return hashlib.sha256(b"".join(line for line in data.splitlines(keepends=True)
                                   if not line.startswith(CONTENT_PREFIX))).hexdigest()


def check_content(path):
    """A fragment must carry one content line in its first comment, holding the SHA-256 of everything else."""
    data = Path(path).read_bytes()
    found = [(number, line) for number, line in enumerate(data.splitlines(keepends=True), 1)
             if line.startswith(CONTENT_PREFIX)]
    if not found:
        raise LibertyError(f"{path}: fragment carries no content digest (a line ' * content: <SHA-256>' in its "
                           "first comment)")
    if len(found) > 1:
        raise LibertyError(f"{path}:{found[1][0]}: a second content digest line (the first is line {found[0][0]})")
    number, line = found[0]
    match = CONTENT_LINE.fullmatch(line)
    if not match:
        raise LibertyError(f"{path}:{number}: garbled content digest {line.decode(errors='replace').rstrip()!r}")
    offset = sum(len(text) for text in data.splitlines(keepends=True)[:number - 1])
    if not data.startswith(b"/*") or offset > data.find(b"*/"):
        raise LibertyError(f"{path}:{number}: content digest lies outside the fragment's first comment")
    recorded, actual = match.group(1).decode(), content_digest(data)
    if recorded != actual:
        raise LibertyError(f"{path}:{number}: content digest mismatch; the line holds {recorded}, the rest of the "
                           f"file hashes to {actual}, so the fragment was changed after it was written")
    return recorded


def first_comment(text):
    match = re.match(r"\s*/\*(.*?)\*/", text, re.DOTALL)
    return match.group(1) if match else None


def _top_groups(text, source):
    """Groups directly inside the library group as (kind, name, offset, text), skipping comments and strings."""
    spans = []
    depth = 0
    start = None
    index = 0
    while index < len(text):
        if text.startswith("/*", index):
            end = text.find("*/", index + 2)
            if end < 0:
                raise LibertyError(f"{source}: unclosed comment")
            index = end + 2
            continue
        char = text[index]
        if char == '"':
            end = text.find('"', index + 1)
            if end < 0:
                raise LibertyError(f"{source}: unclosed string")
            index = end + 1
            continue
        if char == "{":
            depth += 1
            if depth == 1:
                start = index + 1
            elif depth == 2:
                spans.append([start, None])
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"{source}: unbalanced braces")
            if depth == 1:
                spans[-1][1] = index + 1
                start = index + 1
        elif char == ";" and depth == 1:
            start = index + 1
        index += 1
    if depth != 0:
        raise LibertyError(f"{source}: unbalanced braces")

    groups = []
    for begin, end in spans:
        match = GROUP_HEAD.match(text, begin)
        if not match:
            raise LibertyError(f"{source}: cannot read the group at {text[begin:begin + 40]!r}")
        groups.append((match.group(1), match.group(2).strip(), match.start(1), text[match.start(1):end]))
    return groups


class Fragment:
    def __init__(self, path):
        self.path = str(path)
        check_content(path)
        try:
            text = Path(path).read_text()
            library = parse_liberty(text)
        except Exception as error:
            raise LibertyError(f"{path}: not a readable Liberty file ({error})") from error

        # identity
        cells = library.get_groups("cell")
        if len(cells) != 1:
            raise LibertyError(f"{path}: a fragment holds one cell, this one holds {len(cells)}")
        self.cell = cells[0].args[0].strip('"')
        self.name = library.args[0].strip('"')
        prefix = fragment_library_name(self.cell, "")
        if not self.name.startswith(prefix) or self.name == prefix:
            raise LibertyError(f"{path}: library {self.name} is not a fragment of {self.cell}")
        self.corner = self.name[len(prefix):]
        try:
            _, self.flavour = kit.split_name(self.cell)
        except KitError as error:
            raise LibertyError(f"{path}: {error}") from error
        comment = first_comment(text) or ""
        run = re.search(r"^\s*\*\s*run: (.+)$", comment, re.MULTILINE)
        if GENERATOR not in comment or not run:
            raise LibertyError(f"{path}: first comment does not name {GENERATOR} and its run")
        self.run = run.group(1).strip()

        # groups and header
        groups = _top_groups(text, path)
        unexpected = {kind for kind, _, _, _ in groups} - {"lu_table_template", "cell", "operating_conditions"}
        if unexpected:
            raise LibertyError(f"{path}: a fragment holds no {', '.join(sorted(unexpected))} group")
        self.templates = [(name, body) for kind, name, _, body in groups if kind == "lu_table_template"]
        self.cells = [body for kind, _, _, body in groups if kind == "cell"]
        body_start = re.search(r"library\s*\([^)]*\)\s*\{", text).end()
        header_end = min(offset for kind, _, offset, _ in groups if kind != "operating_conditions")
        try:
            self.header = header.parse_header(text[body_start:header_end], self.path)
        except KitError as error:
            raise LibertyError(str(error)) from error


def _header_problems(kit_head, head):
    kit_matched, kit_voltages, kit_conditions = kit_head.comparable()
    matched, voltages, conditions = head.comparable()
    problems = [f"{name} is {matched[name]}, the kit's is {kit_matched[name]}"
                for name in kit_matched if matched[name] != kit_matched[name]]
    if voltages != kit_voltages:
        problems.append(f"voltage_map is {voltages}, the kit's is {kit_voltages}")
    if conditions != kit_conditions:
        problems.append(f"operating_conditions are {conditions}, the kit's are {kit_conditions}")
    return problems


# MERGE

def merge(config, fragment_paths, fresh_cells, out_path, flavour, corner):
    fragments = [Fragment(path) for path in fragment_paths]
    if not fragments:
        raise LibertyError(f"no fragments to merge into {library_name(flavour, corner)}")
    seen = {}
    for fragment in fragments:
        if fragment.flavour != flavour or fragment.corner != corner:
            raise LibertyError(f"{fragment.path}: fragment of flavour {fragment.flavour} at {fragment.corner}, "
                               f"the library is {flavour} at {corner}")
        if fragment.cell in seen:
            raise LibertyError(f"cell {fragment.cell} appears twice, in {seen[fragment.cell]} and {fragment.path}")
        seen[fragment.cell] = fragment.path
    unknown = sorted(set(fresh_cells) - set(seen))
    if unknown:
        raise LibertyError(f"fresh cells {unknown} have no fragment")

    try:
        head = header.kit_header(config, sorted(seen), corner)
    except KitError as error:
        raise LibertyError(str(error)) from error
    for fragment in fragments:
        problems = _header_problems(head, fragment.header)
        if problems:
            raise LibertyError(f"{fragment.path}: header differs from the kit: " + "; ".join(problems))

    fragments.sort(key=lambda fragment: fragment.cell)
    templates = {}
    for fragment in fragments:
        for name, body in fragment.templates:
            if name in templates:
                raise LibertyError(f"template {name} appears twice, the second time in {fragment.path}")
            templates[name] = body

    fresh = [fragment for fragment in fragments if fragment.cell in fresh_cells]
    committed = [fragment for fragment in fragments if fragment.cell not in fresh_cells]
    name = library_name(flavour, corner)
    comment = [f"Generated by {GENERATOR}. Do not edit.", f"library: {name}",
               "cells written afresh in this build:"]
    comment += [f"  {fragment.cell} (run {fragment.run})" for fragment in fresh] or ["  none"]
    comment += ["cells taken from committed fragments:"]
    comment += [f"  {fragment.cell} (run {fragment.run})" for fragment in committed] or ["  none"]

    template_lines = []
    for body in templates.values():
        template_lines += _indented(body)
    body_lines = []
    for fragment in fragments:
        for body in fragment.cells:
            body_lines += _indented(body)
    text = _library_text(name, comment, _header_lines(head), template_lines, body_lines)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def _indented(body):
    """Group text cut from a fragment, placed at the library's first level."""
    lines = body.rstrip().splitlines()
    return ["  " + lines[0].strip()] + lines[1:]
