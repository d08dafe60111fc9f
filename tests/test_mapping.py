import glob
import re
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, CONFIG
from test_config import unwritable
from irva import cli, config, kit, liberty, mapping

ROOT = Path(__file__).parent.parent
ADDER = CASES / "adder.v"
DESIGN = CASES / "mapping.v"
NAND2 = "NAND2xp33_ASAP7_75t_R"
SETTINGS = config.load(CONFIG)
CORNERS = [corner["name"] for corner in SETTINGS.corners()]
OURS = [kit.cell_name(cell, "R") for cell in SETTINGS.texts("cells")]


def merged(folder, corner, without=(), change=None):
    """The committed R fragments of one corner merged as the build does, less some cells, with one text change."""
    files = [name for name in sorted(glob.glob(str(ROOT / "lib" / corner / "*_R.lib")))
             if Path(name).stem not in without]
    path = liberty.merge(SETTINGS, files, [], Path(folder) / corner / f"irva_asap7_R_{corner}.lib", "R", corner)
    if change:
        old, new = change
        text = path.read_text()
        assert text.count(old) == 1, old
        path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    """Every corner's library of every configured cell; the tests that take it need the NAND2xp33_R fragments
    in lib/."""
    folder = tmp_path_factory.mktemp("lib")
    for corner in CORNERS:
        missing = [cell for cell in sorted({*OURS, NAND2}) if not (ROOT / "lib" / corner / f"{cell}.lib").is_file()]
        assert not missing, f"lib/{corner}: no committed fragment of {', '.join(missing)}"
        merged(folder, corner)
    return folder


@pytest.fixture(scope="module")
def six_kinds(tmp_path_factory):
    """The tt library without NAND2xp33, the one of design review case 29."""
    folder = tmp_path_factory.mktemp("six")
    merged(folder, "tt", without=(NAND2,))
    return folder


def design_with(folder, *changes):
    """A copy of the mapping design with some text replaced."""
    text = DESIGN.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = Path(folder) / "design.v"
    path.write_text(text)
    return path


def run_map(capsys, lib, out, design=DESIGN):
    status = cli.main(["--config", str(CONFIG), "map", "--lib", str(lib), "--design", str(design), "--out", str(out)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# DESIGN

def test_the_design_synthesises_on_yosys_own_gates(tmp_path):
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {ADDER}; synth -top adder; stat"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"warning|error", result.stdout + result.stderr, re.I)


def test_hand_instances_take_the_flavour():
    text = mapping.flavoured(DESIGN.read_text(), "SL")
    assert mapping.hand_instances(text) == {"fanout_buffer": "BUFx8_ASAP7_75t_SL",
                                            "side_nand": "NAND2xp33_ASAP7_75t_SL"}
    assert "_ASAP7_75t_R" not in text


# EVERY LIBRARY

def test_every_library_maps_and_is_proven(capsys, libraries, tmp_path):
    status, out, err = run_map(capsys, libraries, tmp_path)
    assert status == 0, out + err
    for corner in CORNERS:
        stem = f"irva_asap7_R_{corner}"
        line = next(line for line in out.splitlines() if f" {stem}: " in line)
        assert line.startswith("mapped") and "; proven equal to the design" in line, line
        netlist = (tmp_path / f"{stem}.v").read_text()
        assert re.search(r"^module mapping\(", netlist, re.MULTILINE)
        cells = {cell for cell, _ in mapping.read_netlist(tmp_path / f"{stem}.v")[0]}
        assert cells == set(OURS), cells


def test_wrong_function_fails_the_proof(capsys, tmp_path):
    """XOR2xp5 written as an XNOR in our library; ABC maps with it, and the kit's XOR2xp5 must fail the proof.
    Needs the NAND2xp33_R fragment in lib/tt."""
    lib = tmp_path / "lib"
    assert (ROOT / "lib" / "tt" / f"{NAND2}.lib").is_file(), f"lib/tt: no committed {NAND2} fragment"
    merged(lib, "tt", change=('function : "(A * !B) + (!A * B)";', 'function : "(A * B) + (!A * !B)";'))
    status, out, err = run_map(capsys, lib, tmp_path / "map")
    assert status == 1
    problems = [line for line in err.splitlines() if line.startswith(f"irva: {lib / 'tt'}")]
    assert problems and all(": proof: " in line for line in problems), err
    assert any("unproven $equiv cells" in line for line in problems), err


def test_yosys_warning_fails(capsys, libraries, tmp_path):
    design = design_with(tmp_path, ("  assign cout = c[4];", "  assign cout = c[4];\n  assign spare = a[0];"))
    status, out, err = run_map(capsys, libraries, tmp_path / "map", design)
    assert status == 1
    assert re.search(r"irva_asap7_R_tt\.lib: .*Warning: Identifier `\\spare' is implicitly declared\.", err), err


def test_kind_nowhere_fails_naming_it(capsys, libraries, tmp_path):
    design = design_with(tmp_path, ("  BUFx8_ASAP7_75t_R fanout_buffer (.A(s[0]), .Y(select));\n",
                                    "  assign select = s[0];\n"))
    status, out, err = run_map(capsys, libraries, tmp_path / "map", design)
    assert status == 1
    assert "irva_asap7_R_ss.lib: BUFx8 of the library appears nowhere in the mapped netlist" in err, err


# FAILURES WITHOUT A TWO-INPUT NAND OR AN INVERTER

def test_six_kinds_stop_abc(six_kinds, tmp_path):
    result = mapping.check(SETTINGS, six_kinds / "tt" / "irva_asap7_R_tt.lib", ADDER, tmp_path)
    assert "ERROR: ABC failed with status 6" in result.problems, result.problems
    assert any("Nf_ManCutMatch" in problem for problem in result.problems), result.problems


def test_library_without_nand2_fails_naming_it(six_kinds, tmp_path):
    result = mapping.check(SETTINGS, six_kinds / "tt" / "irva_asap7_R_tt.lib", DESIGN, tmp_path)
    assert any(re.search(r"ERROR: Module `\\NAND2xp33_ASAP7_75t_R' referenced .* is not part of the design", problem)
               for problem in result.problems), result.problems


def test_library_without_an_inverter_stops_abc(tmp_path):
    """One of the two cells that ABC needs, beside the ones placed by hand."""
    library = merged(tmp_path / "lib", "tt", without=("INVx1_ASAP7_75t_R",))
    result = mapping.check(SETTINGS, library, DESIGN, tmp_path / "map")
    assert "ERROR: ABC failed with status B" in result.problems, result.problems


def test_missing_yosys_fails(capsys, libraries, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, out, err = run_map(capsys, libraries, tmp_path / "map")
    assert status == 1
    assert f"irva: {libraries / 'tt' / 'irva_asap7_R_tt.lib'}: yosys is not on PATH" in err, err


# CELLS LEFT OUT

def test_the_mapping_needs_its_hand_cells_and_the_cells_of_abc():
    assert mapping.needs(DESIGN, "L") == ("mapping", ["BUFx8_ASAP7_75t_L", "NAND2xp33_ASAP7_75t_L",
                                                      "INVx1_ASAP7_75t_L"])


def pending_of(folder, text):
    path = Path(folder) / "pending"
    path.write_text(f"# open items\n{text}")
    return path


@pytest.mark.parametrize("row, status, message", [
    ("irva:liberty:NAND2xp33_ASAP7_75t_R/tt/present  left out by its sigma gate; blocks mapping\n", 0, None),
    ("irva:liberty:NAND2xp33_ASAP7_75t_R/tt/present  left out by its sigma gate; blocks the mapped adder\n", 1,
     "pending:2: irva:liberty:NAND2xp33_ASAP7_75t_R/tt/present does not name mapping, which the absence of "
     "NAND2xp33_ASAP7_75t_R blocks with irva_asap7_R_tt"),
    ("", 1, "irva: NAND2xp33_ASAP7_75t_R is not in irva_asap7_R_tt, and "
            "irva:liberty:NAND2xp33_ASAP7_75t_R/tt/present is not on"),
])
def test_a_library_without_a_needed_cell_is_not_mapped_and_is_named(capsys, six_kinds, tmp_path, row, status,
                                                                    message):
    pending = pending_of(tmp_path, row)
    (tmp_path / "map").mkdir()
    (tmp_path / "map" / "irva_asap7_R_tt.v").write_text("module mapping (); endmodule\n")
    found = cli.main(["--config", str(CONFIG), "map", "--lib", str(six_kinds), "--design", str(DESIGN),
                      "--out", str(tmp_path / "map"), "--pending", str(pending)])
    captured = capsys.readouterr()
    assert found == status, captured.err
    assert captured.out == ("blocked: mapping with irva_asap7_R_tt needs NAND2xp33_ASAP7_75t_R, left out of that "
                            "library\n")
    assert (captured.err == "") if message is None else (message in captured.err), captured.err
    assert not (tmp_path / "map" / "irva_asap7_R_tt.v").exists() and not (tmp_path / "map" / "irva_asap7_R_tt").exists()


@pytest.mark.parametrize("row, status", [
    ("irva:liberty:XOR2xp5_ASAP7_75t_R/tt/present  left out by its sigma gate\n", 0), ("", 1)])
def test_a_library_without_a_cell_the_mapping_can_do_without_is_mapped(capsys, tmp_path, row, status):
    library = merged(tmp_path / "lib", "tt", without=("XOR2xp5_ASAP7_75t_R",))
    found = cli.main(["--config", str(CONFIG), "map", "--lib", str(library.parent.parent), "--design", str(DESIGN),
                      "--out", str(tmp_path / "map"), "--pending", str(pending_of(tmp_path, row))])
    captured = capsys.readouterr()
    assert found == status, captured.err
    assert captured.out.startswith("mapped  irva_asap7_R_tt: ABC chose ") and "; proven equal" in captured.out
    assert "XOR2xp5" not in captured.out
    assert ("irva:liberty:XOR2xp5_ASAP7_75t_R/tt/present is not on" in captured.err) is bool(status)


def test_no_library_fails(capsys, tmp_path):
    (tmp_path / "tt").mkdir()
    status, out, err = run_map(capsys, tmp_path, tmp_path / "map")
    assert status == 2
    assert f"{tmp_path}: no merged library" in err


def test_read_only_out_folder_is_refused(capsys, tmp_path):
    (tmp_path / "tt").mkdir()
    with unwritable(tmp_path / "map") as out:
        status, _, err = run_map(capsys, tmp_path, out)
    assert status == 2
    assert re.fullmatch(rf"irva: {re.escape(str(out))}: output folder cannot be written \(.+\)\n", err)


# NETLIST AND LOG

def test_foreign_cells_fail():
    instances, assigns = mapping.read_netlist(CASES / "mapped_foreign.v")
    problems, chosen, by_hand = mapping.netlist_problems(instances, assigns, OURS[:1], OURS, {})
    assert problems == ["instance _2_ is a NOR2xp33_ASAP7_75t_R, which is not one of our cells of this flavour",
                        "instance _3_ is a $_AND_, which is not one of our cells of this flavour"]
    assert dict(chosen) == {"INVx1": 1}


def test_kind_nowhere_names_it():
    instances, assigns = mapping.read_netlist(CASES / "mapped_foreign.v")
    problems, _, _ = mapping.netlist_problems(instances[:1], assigns, OURS, OURS, {})
    assert problems == [f"{cell.split('_')[0]} of the library appears nowhere in the mapped netlist"
                        for cell in OURS[1:]]


def test_hand_instances_are_counted_apart():
    instances = [("BUFx8_ASAP7_75t_R", "fanout_buffer"), ("BUFx8_ASAP7_75t_R", "_4_")]
    _, chosen, by_hand = mapping.netlist_problems(instances, [], [], OURS, {"fanout_buffer": "BUFx8_ASAP7_75t_R"})
    assert dict(chosen) == {"BUFx8": 1} and dict(by_hand) == {"BUFx8": 1}


def test_assign_fails():
    instances, assigns = mapping.read_netlist(CASES / "mapped_assign.v")
    problems, _, _ = mapping.netlist_problems(instances, assigns, OURS[:1], OURS, {})
    assert problems == ["the mapped netlist holds 'assign y2 = y1;'; a flat cell netlist has none"]


@pytest.mark.parametrize("line, accepted", [
    (mapping.COMBINATIONAL, True),
    (mapping.COMBINATIONAL + "  ", True),
    ("ABC: Warning: The network is combinational.", False),
    (mapping.COMBINATIONAL.replace("ABC: ", ""), False),
    ("ABC: Warning: Detected 2 multi-output gates (for example, \"FAx1\").", False),
    ("design.v:3: Warning: Identifier `\\spare' is implicitly declared.", False),
    ("ERROR: ABC failed with status 6", False),
    ("yosys-abc: giaNf.c:1330: void abc::Nf_ManCutMatch(Nf_Man_t*, int): Assertion `pDp' failed.", False),
])
def test_log_lines(line, accepted):
    problems, combinational = mapping.log_problems(0, ["Removed 0 unused cells.", line])
    assert (problems, combinational) == (([], 1) if accepted else ([line.strip()], 0))


def test_own_folders_are_not_searched():
    folder = "/tmp/test_yosys_warning_fails0/map"
    lines = [f"Parsing Verilog input from `{folder}/design.v' to AST representation.",
             f"{folder}/design.v:30: Warning: Identifier `\\spare' is implicitly declared."]
    assert mapping.log_problems(0, lines, [folder]) == ([lines[1]], 0)


def test_yosys_status_fails():
    assert mapping.log_problems(1, [mapping.COMBINATIONAL]) == (["yosys ended with status 1"], 1)
