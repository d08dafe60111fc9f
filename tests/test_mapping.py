"""ABC cannot map onto the six cell kinds, because it needs a two-input AND or NAND among its gates or
supergates (design review case 29). The mapping check is therefore not built and stands on signoff/pending as
unbuilt:yosys-map. The strict expected failure keeps the case: it passes, and so fails the suite, once a
library maps, and the row must then go."""
import glob
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import CASES

ROOT = Path(__file__).parent.parent
ADDER = CASES / "adder.v"
KINDS = ("INVx1", "NAND3xp33", "AOI22xp5", "XOR2xp5", "MAJIxp5", "BUFx8")


def merged_library(folder):
    """The committed tt fragments as one library: the templates and cells of every fragment under the header
    of the first."""
    files = sorted(glob.glob(str(ROOT / "lib" / "tt" / "*.lib")))
    assert len(files) == len(KINDS), files
    libraries = [parse_liberty(re.sub(r"/\*.*?\*/", "", Path(name).read_text(), flags=re.S)) for name in files]
    first = libraries[0]
    for other in libraries[1:]:
        first.groups.extend(group for group in other.groups if group.group_name in ("lu_table_template", "cell"))
    path = Path(folder) / "irva_tt.lib"
    path.write_text(str(first))
    return path


def yosys(script, folder):
    return subprocess.run(["yosys", "-q", "-p", script], cwd=folder, capture_output=True, text=True)


def test_the_design_synthesises_on_yosys_own_gates(tmp_path):
    result = yosys(f"read_verilog {ADDER}; synth -top adder; stat", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"warning|error", result.stdout + result.stderr, re.I)


@pytest.mark.xfail(strict=True, reason="unbuilt:yosys-map: ABC needs a two-input AND or NAND equivalent, which "
                                       "the six cell kinds do not give (design review case 29)")
def test_every_cell_kind_maps(tmp_path):
    library = merged_library(tmp_path)
    netlist = tmp_path / "adder_mapped.v"
    result = yosys(f"read_verilog {ADDER}; synth -top adder; abc -liberty {library}; opt_clean; "
                   f"write_verilog -noattr {netlist}", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert not re.search(r"warning", result.stdout + result.stderr, re.I)
    cells = set(re.findall(r"^\s*(\w+)\s+\S+\s*\(", netlist.read_text(), re.M)) - {"module"}
    assert cells <= {f"{kind}_ASAP7_75t_R" for kind in KINDS}, cells
    assert {cell.split("_")[0] for cell in cells} == set(KINDS)
