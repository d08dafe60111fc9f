import copy
import re
from pathlib import Path

import pytest

from irva import config, liberty, readback

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NAND3 = "NAND3xp33_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
READERS = {"liberty-parser": readback.read_liberty_parser, "OpenSTA": readback.read_opensta}
SIDES = {"liberty-parser": 1, "OpenSTA": 2}  # OpenSTA prints early and late


@pytest.fixture(scope="module")
def records():
    return [liberty.load_record(CASES / f"{cell}_tt.json") for cell in (NAND3, INV)]


@pytest.fixture(scope="module")
def written(records, tmp_path_factory):
    settings = config.load(ROOT / "config" / "irva.toml")
    folder = tmp_path_factory.mktemp("readback")
    fragments = [liberty.write_fragment(settings, record, folder / f"{record['cell']}.lib") for record in records]
    return liberty.merge(settings, fragments, [NAND3, INV], folder / "irva_asap7_R_tt.lib", "R", "tt")


@pytest.fixture
def edited(written, tmp_path):
    """Writes an edited copy of the merged library."""
    def make(change):
        path = tmp_path / "edited.lib"
        path.write_text(change(written.read_text()))
        return path
    return make


# TEXT EDITS

def timing_span(text, cell, related_pin):
    start = text.index(f'related_pin : "{related_pin}";', text.index(f"cell ({cell})"))
    return start, text.index("\n      }\n", start)


def edit_table(text, cell, related_pin, table, change):
    start, end = timing_span(text, cell, related_pin)
    head = text.index(f"{table} (", start)
    opening = text.index("values ( \\\n", head) + len("values ( \\\n")
    closing = text.index(");", opening)
    assert closing < end
    lines = text[opening:closing].splitlines()[:-1]
    rows = [[float(value) for value in re.search(r'"(.*)"', line).group(1).split(",")] for line in lines]
    rows = change(rows)
    body = ", \\\n".join('            "' + ", ".join(repr(value) for value in row) + '"' for row in rows)
    return text[:opening] + body + " \\\n          " + text[closing:]


def scaled(i, j, factor):
    def change(rows):
        rows[i][j] *= factor
        return rows
    return change


def swap_rise_fall(text, cell, related_pin):
    start, end = timing_span(text, cell, related_pin)
    span = text[start:end].replace("ocv_sigma_cell_rise (", "SWAP (")
    span = span.replace("ocv_sigma_cell_fall (", "ocv_sigma_cell_rise (").replace("SWAP (", "ocv_sigma_cell_fall (")
    return text[:start] + span + text[end:]


def drop_table(text, cell, related_pin, table):
    start, end = timing_span(text, cell, related_pin)
    head = text.rindex("\n", 0, text.index(f"{table} (", start))
    close = text.index("\n        }", head) + len("\n        }")
    return text[:head] + text[close:]


def failing(reading):
    return {(row.cell, row.group.split("->")[0], row.table.split()[0], row.slew, row.load)
            for row in reading.rows if not row.passes}


# GATE

@pytest.mark.parametrize("reader", READERS)
def test_written_library_passes(reader, records, written):
    reading = READERS[reader](written, records)
    assert reading.passed, reading.summary()
    assert reading.verdict == "PASS"
    assert len(reading.rows) == SIDES[reader] * 4 * 4 * 9
    assert all(row.read is not None for row in reading.rows)


@pytest.mark.parametrize("reader", READERS)
def test_transposed_table_fails(reader, records, edited):
    path = edited(lambda text: edit_table(text, NAND3, "B", "ocv_sigma_rise_transition",
                                          lambda rows: [list(column) for column in zip(*rows)]))
    reading = READERS[reader](path, records)
    assert reading.verdict == "FAIL"
    slews, loads = [10, 40, 160], [1.44, 5.76, 23.04]
    off_diagonal = {(NAND3, "B", "ocv_sigma_rise_transition", slews[i], loads[j])
                    for i in range(3) for j in range(3) if i != j}
    assert failing(reading) == off_diagonal


@pytest.mark.parametrize("reader", READERS)
def test_swapped_rise_fall_fails(reader, records, edited):
    reading = READERS[reader](edited(lambda text: swap_rise_fall(text, INV, "A")), records)
    assert reading.verdict == "FAIL"
    assert {key[:3] for key in failing(reading)} == {(INV, "A", "ocv_sigma_cell_rise"), (INV, "A", "ocv_sigma_cell_fall")}
    assert len(failing(reading)) == 18


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("factor, passes", [(1.00105, False), (0.99895, False), (1.00095, True), (0.99905, True)])
def test_tolerance_edge(reader, factor, passes, records, edited):
    path = edited(lambda text: edit_table(text, NAND3, "C", "ocv_sigma_cell_fall", scaled(2, 0, factor)))
    reading = READERS[reader](path, records)
    assert reading.passed == passes, reading.summary()
    if not passes:
        assert failing(reading) == {(NAND3, "C", "ocv_sigma_cell_fall", 160, 1.44)}


@pytest.mark.parametrize("first, second", [(1.005, 1.002), (1.002, 1.005)])
def test_worst_row(first, second, records, edited):
    def change(text):
        text = edit_table(text, NAND3, "A", "ocv_sigma_cell_rise", scaled(0, 1, first))
        return edit_table(text, INV, "A", "ocv_sigma_fall_transition", scaled(1, 2, second))
    reading = readback.read_liberty_parser(edited(change), records)
    worst = reading.worst()
    expected = (NAND3, "ocv_sigma_cell_rise", 10, 5.76) if first > second else (INV, "ocv_sigma_fall_transition", 40, 23.04)
    assert (worst.cell, worst.table, worst.slew, worst.load) == expected
    assert worst.deviation == pytest.approx(max(first, second) - 1, rel=1e-6)


@pytest.mark.parametrize("reader", READERS)
def test_missing_table_fails(reader, records, edited):
    reading = READERS[reader](edited(lambda text: drop_table(text, NAND3, "A", "ocv_sigma_fall_transition")), records)
    assert reading.verdict == "FAIL"
    assert {key[:3] for key in failing(reading)} == {(NAND3, "A", "ocv_sigma_fall_transition")}


@pytest.mark.parametrize("reader", READERS)
def test_garbled_file_fails(reader, records, edited):
    reading = READERS[reader](edited(lambda text: text[:len(text) // 2]), records)
    assert reading.verdict == "FAIL"
    assert reading.problems


@pytest.mark.parametrize("reader", READERS)
def test_no_sigma_is_no_pass(reader, records, written):
    bare = copy.deepcopy(records)
    for record in bare:
        for group in record["groups"]:
            group["sigma"] = None
    reading = READERS[reader](written, bare)
    assert reading.verdict == "FAIL"
    assert not reading.rows or not all(row.passes for row in reading.rows)


def test_opensta_warning_fails(records, edited):
    unused = ("  lu_table_template (irva_unused) {\n    variable_1 : bogus_variable;\n"
              '    index_1 ("1, 2");\n  }\n')
    reading = readback.read_opensta(edited(lambda text: text.replace("\n  cell (", "\n" + unused + "  cell (", 1)), records)
    assert all(row.passes for row in reading.rows) and reading.rows
    assert reading.verdict == "FAIL"
    assert any("Warning" in problem for problem in reading.problems)


def test_opensta_unparsed_line_fails(records, written):
    result, instances = readback.run_opensta(written, records)
    lines = result.stdout.splitlines()
    position = next(index for index, line in enumerate(lines) if line.startswith("Delay sigma(late)"))
    for extra in ("Delay sigma(median) = 1.0", "Slew sigma(early) = n/a"):
        reading = readback.Reading("OpenSTA")
        readback.parse_opensta(reading, "\n".join(lines[:position] + [extra] + lines[position:]), instances)
        assert reading.verdict == "FAIL"
        assert any("not understood" in problem for problem in reading.problems)


@pytest.mark.parametrize("reader", READERS)
def test_fragment_alone_passes(reader, records, written):
    fragment = written.parent / f"{NAND3}.lib"
    reading = READERS[reader](fragment, records[:1])
    assert reading.passed, reading.summary()
    assert len(reading.rows) == SIDES[reader] * 3 * 4 * 9
