import re
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .config import ConfigError
from .kit import KitError

# ABC's scorr step prints this for every network without registers, our design among them, and maps it
# all the same. The line is accepted only whole and is counted in the report. Every other warning fails.
COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'
DESIGN = "tests/cases/mapping.v"
DESIGN_SUFFIX = "_ASAP7_75t_R"  # flavour of the cell names that the design text refers to
# ABC stops without an inverter or a two-input NAND among its gates. Mapping the design onto the tt library less
# each cell in turn failed without INVx1 and without NAND2xp33 and passed without any other kind.
ABC_CELLS = ("INVx1", "NAND2xp33")
LIBRARY_STEM = re.compile(r"irva_asap7_(R|L|SL)_(\w+)")
CELL_GROUP = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.MULTILINE)
HAND = re.compile(r"^\s*(\w+_ASAP7_75t_(?:R|L|SL))\s+(\w+)\s*\(", re.MULTILINE)
INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s*\($")
NOTED = re.compile(r"warning|error|assertion", re.IGNORECASE)

MAP_SCRIPT = """\
read_liberty -lib {library}
read_verilog {design}
synth -top {top}
splitnets -ports -format _
write_verilog -noattr {gold}
abc -liberty {library}
opt_clean -purge
check -assert
write_verilog -noattr -noexpr {netlist}
"""

# The cells' logic comes from the kit's Liberty, never from the library that ABC mapped with, so a wrong
# function string cannot be proven against itself. write_verilog names the private nets of both files alike
# (_00_, _01_), and equiv_make would pair them by name, so they are made private again before the proof.
PROOF_SCRIPT = """\
read_liberty -wb {kit}
read_verilog {gold}
rename {top} gold
read_verilog {netlist}
rename {top} gate
rename -hide gold/w:_*_ gate/w:_*_
flatten -wb gold gate
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_induct
equiv_status -assert
"""


class MapError(Exception):
    pass


@dataclass
class Mapped:
    library: Path
    netlist: Path
    chosen: Counter = field(default_factory=Counter)
    by_hand: Counter = field(default_factory=Counter)
    combinational: int = 0
    kit_files: list = field(default_factory=list)
    proven: bool = False
    problems: list = field(default_factory=list)

    def summary(self):
        proof = "NOT proven"
        if self.proven:
            proof = f"proven equal to the design with the kit's cells of {', '.join(map(_file_name, self.kit_files))}"
        return (f"{self.library.stem}: ABC chose {_counts(self.chosen)}; by hand {_counts(self.by_hand)}; {proof}; "
                f"{self.combinational} lines of ABC's \"network is combinational\"; netlist {self.netlist}")


def _counts(counter):
    return ", ".join(f"{kind} x{count}" for kind, count in sorted(counter.items())) or "none"


def _file_name(path):
    return Path(path).name


def libraries(folder):
    """Every merged library the build wrote, one folder a corner."""
    found = sorted(Path(folder).glob("*/*.lib"))
    if not found:
        raise MapError(f"{folder}: no merged library; run irva library")
    return found


def flavour_corner(path):
    match = LIBRARY_STEM.fullmatch(Path(path).stem)
    if not match:
        raise MapError(f"{path}: not a merged library name (irva_asap7_FLAVOUR_CORNER.lib)")
    return match.groups()


def top_of(text, path):
    modules = re.findall(r"^\s*module\s+(\w+)", text, re.MULTILINE)
    if len(modules) != 1:
        raise MapError(f"{path}: a mapping design holds one module, this one holds {len(modules)}")
    return modules[0]


def flavoured(text, flavour):
    return re.sub(re.escape(DESIGN_SUFFIX) + r"\b", f"_ASAP7_75t_{flavour}", text)


def hand_instances(text):
    """Instance name to cell of every cell that the design places by hand."""
    return {name: cell for cell, name in HAND.findall(text)}


def needs(design, flavour):
    """The design's name and the cells that its mapping onto a library of the flavour cannot do without: the
    cells placed by hand and the ones ABC needs."""
    text = flavoured(Path(design).read_text(), flavour)
    hand = sorted(set(hand_instances(text).values()))
    return top_of(text, design), hand + [kit.cell_name(cell, flavour) for cell in ABC_CELLS
                                         if kit.cell_name(cell, flavour) not in hand]


def clear(library, out):
    """Take away the netlist of an earlier mapping, so that nothing reads it after a blocked one."""
    (Path(out) / f"{Path(library).stem}.v").unlink(missing_ok=True)


def library_cells(path):
    return CELL_GROUP.findall(Path(path).read_text())


def read_netlist(path):
    """Instances as (cell, name), and the assign statements, of a netlist written by Yosys with -noexpr."""
    instances, assigns = [], []
    for line in Path(path).read_text().splitlines():
        if re.match(r"\s*assign\b", line):
            assigns.append(line.strip())
            continue
        match = INSTANCE.match(line)
        if match and match.group(1) != "module":
            instances.append((match.group(1).lstrip("\\"), match.group(2).lstrip("\\")))
    return instances, assigns


def netlist_problems(instances, assigns, kinds, ours, hand):
    """Cells that are not ours, kinds of the library that appear nowhere, and assign statements."""
    problems = []
    chosen, by_hand = Counter(), Counter()
    for cell, name in instances:
        if cell not in ours:
            problems.append(f"instance {name} is a {cell}, which is not one of our cells of this flavour")
            continue
        kind = kit.split_name(cell)[0]
        (by_hand if hand.get(name) == cell else chosen)[kind] += 1
    used = {cell for cell, _ in instances}
    for cell in kinds:
        if cell not in used:
            problems.append(f"{kit.split_name(cell)[0] if cell in ours else cell} of the library appears nowhere "
                            "in the mapped netlist")
    problems += [f"the mapped netlist holds {line!r}; a flat cell netlist has none" for line in assigns]
    return problems, chosen, by_hand


def log_problems(status, lines, folders=()):
    """Every warning, error or failed assertion that Yosys or ABC printed, and the exit status.

    The names of our own folders are taken out of a line before it is searched, so a folder named like a
    test (test_yosys_warning_fails0) is not read as a warning.
    """
    def searched(line):
        for folder in folders:
            line = line.replace(str(folder), "")
        return line

    problems = [line.strip() for line in lines if NOTED.search(searched(line)) and line.rstrip() != COMBINATIONAL]
    if status != 0:
        problems.append(f"yosys ended with status {status}")
    return problems, sum(line.rstrip() == COMBINATIONAL for line in lines)


def run_yosys(script, folder, name, folders):
    """Run one Yosys script, keeping the script and the whole log beside the outputs."""
    script_path = folder / f"{name}.ys"
    script_path.write_text(script)
    try:
        result = subprocess.run(["yosys", "-s", str(script_path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
    except FileNotFoundError:
        return ["yosys is not on PATH"], 0
    (folder / f"{name}.log").write_text(result.stdout)
    return log_problems(result.returncode, result.stdout.splitlines(), folders)


def kit_library(config, cells, corner, path):
    """The kit's cell groups of these cells at the corner, as one Liberty file for their logic."""
    sources, groups = [], []
    for cell in sorted(cells):
        source, group = kit.kit_cell_text(config, cell, corner)
        sources.append(source)
        groups.append(group)
    Path(path).write_text("library (irva_kit_cells) {\n" + "\n".join(groups) + "\n}\n")
    return sorted(set(sources))


def plain(path):
    path = Path(path).resolve()
    if re.search(r"\s", str(path)):
        raise MapError(f"{path}: a path with white space cannot be passed to Yosys")
    return path


def check(config, library, design, out):
    """Map the design onto one merged library, check the cells of the netlist, and prove it."""
    library = Path(library)
    flavour, corner = flavour_corner(library)
    try:
        config.corner(corner)
    except ConfigError as error:
        raise MapError(f"{library}: {error}") from error
    ours = {kit.cell_name(cell, flavour) for cell in config.texts("cells")}
    text = flavoured(Path(design).read_text(), flavour)
    top = top_of(text, design)

    folders = sorted({plain(out), plain(library.parent)}, key=lambda path: -len(str(path)))
    work = Path(out) / library.stem
    work.mkdir(parents=True, exist_ok=True)
    result = Mapped(library, Path(out) / f"{library.stem}.v")
    design_copy = work / "design.v"
    design_copy.write_text(text)
    gold = work / "gold.v"
    result.netlist.unlink(missing_ok=True)
    gold.unlink(missing_ok=True)

    # mapping
    problems, result.combinational = run_yosys(
        MAP_SCRIPT.format(library=plain(library), design=plain(design_copy), top=top, gold=plain(gold),
                          netlist=plain(result.netlist)), work, "map", folders)
    result.problems += problems
    if not result.netlist.is_file():
        result.problems.append("no mapped netlist, so neither its cells nor its logic were checked")
        return result

    # cells
    instances, assigns = read_netlist(result.netlist)
    problems, result.chosen, result.by_hand = netlist_problems(instances, assigns, library_cells(library), ours,
                                                               hand_instances(text))
    result.problems += problems

    # proof
    try:
        kit_cells = work / "kit.lib"
        result.kit_files = kit_library(config, {cell for cell, _ in instances}, corner, kit_cells)
    except KitError as error:
        result.problems.append(f"no kit logic to prove the netlist with: {error}")
        return result
    problems, combinational = run_yosys(
        PROOF_SCRIPT.format(kit=plain(kit_cells), gold=plain(gold), netlist=plain(result.netlist), top=top), work,
        "proof", folders)
    result.combinational += combinational
    result.problems += [f"proof: {problem}" for problem in problems]
    result.proven = not problems
    return result
