import json
from pathlib import Path

import pytest

from irva import characterise, cli, inputs, library, liberty, sigmagates
from irva.gates import Miss
from irva.nominal import MidpointRow

from conftest import delete_arc, divide_row, drop_content, edit_fragment, garble_content

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INV = "INVx1_ASAP7_75t_R"
NAND3 = "NAND3xp33_ASAP7_75t_R"
TT_ONLY = [(rf'^\[\[corners\]\]\nname = "{corner}"\n(?:.+\n)*\n', "") for corner in ("ss", "ff")]
TWO_CELLS = (r"^cells = .*$", 'cells = ["INVx1", "NAND3xp33"]')
R_ONLY = (r"^flavours = .*$", 'flavours = ["R"]')
SUMMARY = {"flavours": {"R": {"comparisons": 8, "joint_level": 0.99375}}, "confidence": 0.95, "outside_plain": 0,
           "expected_outside_plain": 0.4}
NO_ROWS = {"agreement": [], "library": [], "unseen": [], "paired": []}
DIGEST = "5e" * 32


def midpoint(direct, interpolated, passes, table="cell_rise"):
    return characterise._row(MidpointRow("A->Y", table, "slew", 1, 0, 100.0, 1.44, direct, interpolated, passes))


def write_details(folder, cell, midpoints):
    details = {"cell": cell, "corner": "tt", "midpoints": midpoints,
               "sigma_midpoints": [midpoint(2.0, 2.01, True, "ocv_sigma_cell_rise")]}
    characterise.write_record(details, folder / "tt" / f"{cell}.details.json")


@pytest.fixture
def sigma_gates(monkeypatch):
    """The sigma gates of the CLI, replaced by a fixed outcome; they have their own tests."""
    outcome = {"misses": []}
    monkeypatch.setattr(sigmagates, "load", lambda folder, run: [])
    monkeypatch.setattr(sigmagates, "evaluate", lambda records, limits: (SUMMARY, NO_ROWS, outcome["misses"]))
    return outcome


@pytest.fixture
def setup(edited, tmp_path, sigma_gates):
    """Records and passing details of both cells at tt, a tt-only configuration and an empty pending list."""
    settings = edited(*TT_ONLY, TWO_CELLS, R_ONLY)
    char = tmp_path / "char"
    for cell in (INV, NAND3):
        record = liberty.load_record(CASES / f"{cell}_tt.json")
        record["inputs"] = DIGEST
        characterise.write_record(record, char / "tt" / f"{cell}.json")
        write_details(char, cell, [midpoint(40.0, 40.5, True), midpoint(60.0, 58.9, True, "cell_fall")])
    pending = tmp_path / "pending"
    pending.write_text("# nothing open\n")
    return settings, char, pending


def build(setup, tmp_path):
    settings, char, pending = setup
    return library.build(settings, char, [INV, NAND3], tmp_path / "fragments", tmp_path / "committed",
                         tmp_path / "out", pending, tmp_path / "gates" / "library.json")


def run_cli(setup, tmp_path):
    settings, char, pending = setup
    return cli.main(["--config", settings.source, "library", "--run", "test", "--char", str(char), "--fresh", INV, NAND3,
                     "--fragments", str(tmp_path / "fragments"), "--committed", str(tmp_path / "committed"),
                     "--out", str(tmp_path / "out"), "--pending", str(pending),
                     "--report", str(tmp_path / "gates" / "library.json"),
                     "--sigma-report", str(tmp_path / "gates" / "sigma.json")])


def merged(tmp_path):
    return (tmp_path / "out" / "tt" / "irva_asap7_R_tt.lib").read_text()


# OWN GATES

def test_passing_cells_are_merged(setup, tmp_path):
    lines, misses, unlisted, problems = build(setup, tmp_path)
    assert (misses, unlisted, problems) == ([], [], [])
    for cell in (INV, NAND3):
        fragment = tmp_path / "fragments" / "tt" / f"{cell}.lib"
        assert liberty.fragment_inputs(fragment) == DIGEST
        assert f"cell ({cell})" in merged(tmp_path)
    assert library.opensta_reads(tmp_path / "out" / "tt" / "irva_asap7_R_tt.lib") == []
    lines, problems = library.read_back(setup[0], setup[1], [INV, NAND3], tmp_path / "out", set())
    assert problems == []
    readings = [line for line in lines if line.startswith("read-back")]
    assert len(readings) == 2
    assert all(": PASS," in line for line in readings)
    report = json.loads((tmp_path / "gates" / "library.json").read_text())
    assert report["misses"] == [] and report["problems"] == []


def test_miss_is_left_out_and_must_be_listed(setup, tmp_path, capsys):
    settings, char, pending = setup
    write_details(char, INV, [midpoint(40.0, 40.5, True), midpoint(40.0, 43.2, False)])

    assert run_cli(setup, tmp_path) != 0
    output = capsys.readouterr()
    row = f"irva:liberty:{INV}/tt/present"
    assert f"left out  {INV} tt: NLDM midpoint: 1 of 2 midpoints miss" in output.out
    assert "(+8.0 %, +3.200 ps)" in output.out
    assert f"{row} is left out but not listed" in output.err
    text = merged(tmp_path)
    assert f"cell ({INV})" not in text and f"cell ({NAND3})" in text
    assert not (tmp_path / "fragments" / "tt" / f"{INV}.lib").exists()

    pending.write_text(f"{row}  NLDM midpoint misses by 3.2 ps at 100 ps, 1.44 fF\n")
    assert run_cli(setup, tmp_path) == 0
    assert "not listed" not in capsys.readouterr().err
    assert f"cell ({INV})" not in merged(tmp_path)


def test_miss_reported_by_build(setup, tmp_path):
    settings, char, pending = setup
    write_details(char, NAND3, [midpoint(60.0, 56.0, False, "cell_fall")])
    lines, misses, unlisted, problems = build(setup, tmp_path)
    assert [(miss.cell, miss.corner, miss.gate) for miss in misses] == [(NAND3, "tt", "NLDM midpoint")]
    assert unlisted == misses
    assert problems == []
    assert f"cell ({NAND3})" not in merged(tmp_path)


def test_details_without_midpoints(setup, tmp_path):
    settings, char, pending = setup
    path = char / "tt" / f"{INV}.details.json"
    details = json.loads(path.read_text())
    del details["midpoints"]
    path.write_text(json.dumps(details))
    with pytest.raises(ValueError, match=f"{INV} tt: details lack 'midpoints'"):
        build(setup, tmp_path)


def test_missing_record(setup, tmp_path, capsys):
    settings, char, pending = setup
    (char / "tt" / f"{NAND3}.json").unlink()
    with pytest.raises(ValueError, match=f"{NAND3} tt: no record"):
        build(setup, tmp_path)
    assert run_cli(setup, tmp_path) != 0
    assert NAND3 in capsys.readouterr().err


# SIGMA GATE MISSES

def test_sigma_miss_is_left_out_and_must_be_listed(setup, tmp_path, capsys, sigma_gates):
    settings, char, pending = setup
    figure = "1 miss, first A| delay_rise: reconstructed 7.2 ps outside the two-device interval [3.2, 4.3] ps"
    sigma_gates["misses"] = [Miss(INV, "tt", "two-device agreement", figure)]

    assert run_cli(setup, tmp_path) != 0
    output = capsys.readouterr()
    row = f"irva:liberty:{INV}/tt/present"
    assert f"miss      {row}: two-device agreement: {figure}" in output.out
    assert f"left out  {INV} tt: two-device agreement" in output.out
    assert f"{row} is left out but not listed" in output.err
    assert f"cell ({INV})" not in merged(tmp_path) and f"cell ({NAND3})" in merged(tmp_path)
    report = json.loads((tmp_path / "gates" / "sigma.json").read_text())
    assert report["misses"][0]["row"] == row

    pending.write_text(f"{row}  two-device agreement misses by 2.9 ps\n")
    assert run_cli(setup, tmp_path) == 0
    lines, problems = library.read_back(settings, char, [INV, NAND3], tmp_path / "out", {INV})
    assert problems == [] and f"not read  {INV} tt: left out of the library by a gate" in lines


def test_sigma_miss_of_a_committed_cell(setup, tmp_path, sigma_gates):
    settings, char, pending = setup
    build(setup, tmp_path)
    committed = tmp_path / "fragments"
    sigma_gates["misses"] = [Miss(NAND3, "tt", "library against all devices", "entry 0.1 ps below 0.3 ps")]
    lines, misses, unlisted, problems = library.build(settings, char, [INV], tmp_path / "new", committed,
                                                      tmp_path / "out", pending, tmp_path / "gates" / "library.json",
                                                      sigma_gates["misses"])
    assert [miss.row for miss in unlisted] == [f"irva:liberty:{NAND3}/tt/present"]
    assert f"cell ({NAND3})" not in merged(tmp_path)


# COMMITTED FRAGMENTS

@pytest.fixture
def committed(setup, tmp_path, monkeypatch):
    """Both cells' fragments from a first build, which a second build that refreshes INVx1 alone takes as committed.

    The records carry a made-up inputs digest; it stands in for this checkout's, so the fragments count as current.
    """
    build(setup, tmp_path)
    monkeypatch.setattr(inputs, "digest", lambda config, full_name, corner: DIGEST)
    return tmp_path / "fragments"


def build_on(setup, tmp_path, committed):
    settings, char, pending = setup
    return library.build(settings, char, [INV], tmp_path / "new", committed, tmp_path / "out", pending,
                         tmp_path / "gates" / "library.json")


def test_unchanged_committed_fragment_is_merged(setup, tmp_path, committed):
    lines, misses, unlisted, problems = build_on(setup, tmp_path, committed)
    assert (misses, problems) == ([], [])
    assert f"committed {NAND3} tt: {committed / 'tt' / NAND3}.lib" in lines
    assert f"cell ({NAND3})" in merged(tmp_path)


@pytest.mark.parametrize("edit, message", [
    (delete_arc, ":7: content digest mismatch"),
    (divide_row, ":7: content digest mismatch"),
    (drop_content, ": fragment carries no content digest"),
    (garble_content, ":7: garbled content digest"),
])
def test_edited_committed_fragment_is_not_merged(setup, tmp_path, committed, edit, message):
    path = edit_fragment(committed / "tt" / f"{NAND3}.lib", edit)
    lines, misses, unlisted, problems = build_on(setup, tmp_path, committed)
    assert len(problems) == 1
    assert problems[0].startswith(f"{path}{message}") and problems[0].endswith("(not merged)")
    assert f"cell ({NAND3})" not in merged(tmp_path) and f"cell ({INV})" in merged(tmp_path)


def test_read_back_needs_the_library(setup, tmp_path):
    settings, char, pending = setup
    with pytest.raises(ValueError, match="no library to read back"):
        library.read_back(settings, char, [INV], tmp_path / "nowhere", set())


# ONE FRAGMENT

def test_fragment_reads_back(setup, tmp_path):
    settings, char, pending = setup
    path = library.fragment(settings, char, INV, tmp_path / "one" / f"{INV}.lib")
    lines, problems = library.read_back_file(settings, char, [INV], path)
    assert problems == [] and len([line for line in lines if line.startswith("read-back")]) == 2


def test_fragment_with_swapped_edges_fails(setup, tmp_path):
    settings, char, pending = setup
    path = library.fragment(settings, char, INV, tmp_path / "one" / f"{INV}.lib")
    record_path = char / "tt" / f"{INV}.json"
    record = json.loads(record_path.read_text())
    sigma = record["groups"][0]["sigma"]
    sigma["ocv_sigma_cell_rise"], sigma["ocv_sigma_cell_fall"] = sigma["ocv_sigma_cell_fall"], sigma["ocv_sigma_cell_rise"]
    record_path.write_text(json.dumps(record))
    lines, problems = library.read_back_file(settings, char, [INV], path)
    assert len(problems) == 2 and all("ocv_sigma_cell" in problem for problem in problems)


def test_fragment_needs_its_record(setup, tmp_path):
    settings, char, pending = setup
    with pytest.raises(ValueError, match=f"no record of {NAND3}"):
        library.fragment(settings, tmp_path / "elsewhere", NAND3, tmp_path / "one.lib")
    with pytest.raises(ValueError, match="no library to read back"):
        library.read_back_file(settings, char, [INV], tmp_path / "one.lib")
