import copy
import hashlib
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from irva import config, header, liberty
from irva.liberty import LibertyError

from conftest import delete_arc, divide_row, drop_content, edit_fragment, garble_content

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NAND3 = "NAND3xp33_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def settings():
    return config.load(ROOT / "config" / "irva.toml")


def record_of(cell):
    return liberty.load_record(CASES / f"{cell}_tt.json")


def numbers(value):
    return [float(part) for part in str(value).strip('"').split(",")]


def table_by_index(table):
    """Entries keyed by (slew, load) from the table's own indices."""
    slews, loads = numbers(table["index_1"][0]), numbers(table["index_2"][0])
    rows = [numbers(row) for row in table["values"]]
    assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows)
    return {(slew, load): rows[i][j] for i, slew in enumerate(slews) for j, load in enumerate(loads)}


def timing_group(cell, group):
    pin = cell.get_group("pin", group["output"])
    found = [timing for timing in pin.get_groups("timing")
             if str(timing["related_pin"]).strip('"') == group["related_pin"]
             and str(timing["timing_sense"]) == group["timing_sense"]]
    assert len(found) == 1
    return found[0]


# FRAGMENT

def test_fragment_round_trip(settings, tmp_path):
    record = record_of(NAND3)
    path = liberty.write_fragment(settings, record, tmp_path / f"{NAND3}.lib")
    text = path.read_text()
    library = parse_liberty(text)
    cell = library.get_group("cell", NAND3)

    # every table, entry by entry
    checked = 0
    for group in record["groups"]:
        timing = timing_group(cell, group)
        for name in liberty.NLDM_TABLES:
            entries = table_by_index(timing.get_group(name))
            for i, slew in enumerate(record["slews_ps"]):
                for j, load in enumerate(record["loads_ff"]):
                    assert entries[(slew, load)] == pytest.approx(group["tables"][name][i][j], rel=1e-9)
                    checked += 1
        sigma = group["sigma"]
        for name in liberty.SIGMA_TABLES:
            table = timing.get_group(name)
            assert str(table["sigma_type"]) == "early_and_late"
            entries = table_by_index(table)
            for i, slew in enumerate(sigma["slews_ps"]):
                for j, load in enumerate(sigma["loads_ff"]):
                    assert entries[(slew, load)] == pytest.approx(sigma[name][i][j], rel=1e-9)
                    checked += 1
    assert checked == 3 * (4 * 16 + 4 * 9)

    # capacitances from the record, strings from the kit
    for pin_name, values in record["pins"].items():
        pin = cell.get_group("pin", pin_name)
        for attribute in liberty.CAPACITANCES:
            assert pin[attribute] == pytest.approx(values[attribute], rel=1e-9)
        # OpenSTA would take a range's upper end on a max path instead of the mean (design review finding 15)
        assert pin.get("rise_capacitance_range") is None and pin.get("fall_capacitance_range") is None
        assert pin["max_transition"] == pytest.approx(max(record["slews_ps"]))
    output = cell.get_group("pin", "Y")
    assert output["max_capacitance"] == pytest.approx(record["max_capacitance"])
    assert str(output["function"]).strip('"') == "(!A) + (!B) + (!C)"
    assert cell["area"] == pytest.approx(0.0729)
    assert len(cell.get_groups("pg_pin")) == 2

    # header copied from the kit, nothing else of the kit
    kit_head = header.kit_header(settings, [NAND3], "tt")
    assert header.parse_header(text[:text.index("lu_table_template")], str(path)).matched() == kit_head.matched()
    for word in ("normalized_driver_waveform", "driver_waveform", "leakage_power (", "internal_power",
                 "power_lut_template", "delay_template_7x7"):
        assert word not in text
    assert [group.args[0] for group in library.get_groups("lu_table_template")] == \
        [f"irva_{NAND3}_delay", f"irva_{NAND3}_sigma"]
    comment = liberty.first_comment(text)
    assert "irva liberty" in comment and "Generated" in comment and "hand-nand3" in comment


def test_no_sigma_gives_no_ocv_group(settings, tmp_path):
    record = copy.deepcopy(record_of(NAND3))
    record["corner"] = "ss"
    for group in record["groups"]:
        group["sigma"] = None
    text = liberty.write_fragment(settings, record, tmp_path / "ss.lib").read_text()
    assert "ocv" not in text and "sigma" not in text
    cell = parse_liberty(text).get_group("cell", NAND3)
    assert len(cell.get_group("pin", "Y").get_groups("timing")) == 3
    assert "nom_voltage : 0.63;" in text


def test_group_without_kit_counterpart(settings, tmp_path):
    record = copy.deepcopy(record_of(NAND3))
    record["groups"][1]["when"] = "A"
    with pytest.raises(LibertyError, match=r"B->Y negative_unate when A has no kit counterpart"):
        liberty.write_fragment(settings, record, tmp_path / "bad.lib")


def test_kit_group_missing_from_record(settings, tmp_path):
    record = copy.deepcopy(record_of(NAND3))
    del record["groups"][2]
    with pytest.raises(LibertyError, match=r"kit group C->Y .* missing from the record"):
        liberty.write_fragment(settings, record, tmp_path / "bad.lib")


# MERGE

@pytest.fixture
def fragments(settings, tmp_path):
    return [liberty.write_fragment(settings, record_of(cell), tmp_path / "fragments" / f"{cell}.lib")
            for cell in (NAND3, INV)]


def test_merge(settings, tmp_path, fragments):
    out = liberty.merge(settings, fragments, [INV], tmp_path / "lib" / "tt" / "irva_asap7_R_tt.lib", "R", "tt")
    text = out.read_text()
    library = parse_liberty(text)
    assert library.args[0] == "irva_asap7_R_tt"
    assert [cell.args[0] for cell in library.get_groups("cell")] == [INV, NAND3]
    assert len(library.get_groups("lu_table_template")) == 4
    comment = liberty.first_comment(text)
    fresh, committed = comment.split("taken from committed fragments")
    assert INV in fresh and NAND3 not in fresh
    assert NAND3 in committed and "hand-nand3" in committed


def test_merge_refuses_duplicate_cell(settings, tmp_path, fragments):
    with pytest.raises(LibertyError, match=f"{NAND3} appears twice"):
        liberty.merge(settings, fragments + [fragments[0]], [], tmp_path / "out.lib", "R", "tt")


def test_merge_refuses_other_corner(settings, tmp_path, fragments):
    record = copy.deepcopy(record_of(INV))
    record["corner"] = "ss"
    for group in record["groups"]:
        group["sigma"] = None
    other = liberty.write_fragment(settings, record, tmp_path / "ss" / f"{INV}.lib")
    with pytest.raises(LibertyError, match="at ss"):
        liberty.merge(settings, [fragments[0], other], [], tmp_path / "out.lib", "R", "tt")
    with pytest.raises(LibertyError, match="flavour R"):
        liberty.merge(settings, fragments, [], tmp_path / "out.lib", "L", "tt")


def restamp(path):
    """Give an edited fragment the content line of its new text, as the writer would."""
    data = path.read_bytes()
    line = b" * content: " + liberty.content_digest(data).encode()
    path.write_bytes(re.sub(rb"(?m)^ \* content: [0-9a-f]{64}$", line, data))


def test_merge_refuses_changed_header(settings, tmp_path, fragments):
    text = fragments[1].read_text()
    fragments[1].write_text(text.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"))
    restamp(fragments[1])
    with pytest.raises(LibertyError, match="slew_derate_from_library is 0.5"):
        liberty.merge(settings, fragments, [], tmp_path / "out.lib", "R", "tt")


def test_merge_refuses_a_tampered_fragment(settings, tmp_path, fragments):
    edit_fragment(fragments[0], delete_arc)
    with pytest.raises(LibertyError, match=f"{re.escape(str(fragments[0]))}:7: content digest mismatch"):
        liberty.merge(settings, fragments, [], tmp_path / "out.lib", "R", "tt")
    assert not (tmp_path / "out.lib").exists()


# CONTENT DIGEST

def last_digit(text):
    """One byte changed: the last digit of the first table row, raised by one."""
    match = re.search(r'values \( \\\n +"[^"]*(\d)"', text)
    return text[:match.start(1)] + str((int(match.group(1)) + 1) % 10) + text[match.end(1):]


def other_run(text):
    return text.replace(" * run: hand-nand3\n", " * run: hand-nand4\n", 1)


def long_digest(text):
    return re.sub(r"^( \* content: [0-9a-f]{64})$", r"\g<1>0", text, count=1, flags=re.MULTILINE)


def upper_digest(text):
    return re.sub(r"^ \* content: ([0-9a-f]{64})$", lambda match: match.group(0).upper().replace("CONTENT", "content"),
                  text, count=1, flags=re.MULTILINE)


def second_line(text):
    return text + f" * content: {'0' * 64}\n"


def below_comment(text):
    line = re.search(r"^ \* content: .*\n", text, re.MULTILINE).group(0)
    return drop_content(text).replace(" */\n", " */\n" + line, 1)


def test_content_line_holds_the_digest_of_the_rest(settings, tmp_path):
    path = liberty.write_fragment(settings, record_of(NAND3), tmp_path / f"{NAND3}.lib")
    lines = path.read_bytes().splitlines(keepends=True)
    assert lines[5].startswith(b" * inputs: ") and lines[7] == b" */\n"
    digest = hashlib.sha256(b"".join(lines[:6] + lines[7:])).hexdigest()
    assert lines[6] == f" * content: {digest}\n".encode()
    assert liberty.check_content(path) == digest
    assert liberty.fragment_inputs(path) == record_of(NAND3)["inputs"]


@pytest.mark.parametrize("edit, message", [
    (delete_arc, ":7: content digest mismatch"),
    (divide_row, ":7: content digest mismatch"),
    (last_digit, ":7: content digest mismatch"),
    (other_run, ":7: content digest mismatch"),
    (drop_content, ": fragment carries no content digest"),
    (garble_content, ":7: garbled content digest ' \\* content: [0-9a-f]{63}'"),
    (long_digest, ":7: garbled content digest"),
    (upper_digest, ":7: garbled content digest"),
    (second_line, r":\d+: a second content digest line \(the first is line 7\)"),
    (below_comment, ":8: content digest lies outside the fragment's first comment"),
])
def test_edited_fragment_fails_its_content_digest(settings, tmp_path, edit, message):
    path = liberty.write_fragment(settings, record_of(NAND3), tmp_path / f"{NAND3}.lib")
    liberty.check_content(path)
    edit_fragment(path, edit)
    with pytest.raises(LibertyError, match=re.escape(str(path)) + message):
        liberty.check_content(path)
