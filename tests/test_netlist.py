import re
from pathlib import Path

import pytest

from irva import netlist
from irva.kit import KitError

from conftest import CASES


def subckt_line(cell):
    return next(line for line in cell.instrumented_text.splitlines()
                if line.lower().startswith(f".subckt {cell.name.lower()} "))


def device_lines(text):
    return [line for line in text.splitlines() if re.match(r"N?M\w*\s", line)]


# TRANSISTORS

def test_inverter_transistors(settings):
    cell = netlist.read_cell(settings, "INVx1", "R")
    found = [(t.name, t.polarity, t.nfin, t.length_nm) for t in cell.transistors]
    assert found == [("MM0", "n", 3, 20.0), ("MM1", "p", 3, 20.0)]
    assert cell.name == "INVx1_ASAP7_75t_R" and cell.flavour == "R"
    assert cell.inputs == ["A"]


def test_nand3_transistors(settings):
    cell = netlist.read_cell(settings, "NAND3xp33", "R")
    assert [t.name for t in cell.transistors] == [f"MM{index}" for index in range(6)]
    assert sorted(t.polarity for t in cell.transistors) == ["n"] * 3 + ["p"] * 3
    assert sorted(cell.inputs) == ["A", "B", "C"]


def test_buffer_fingers_grouped(settings):
    cell = netlist.read_cell(settings, "BUFx8", "R")
    assert sorted(t.nfin for t in cell.transistors) == [4, 4, 24, 24]
    lines = {line.split()[0]: line for line in device_lines(cell.instrumented_text)}
    for transistor in cell.transistors:
        if transistor.nfin == 24:
            assert len(transistor.fingers) == 8
            assert all("nfin=3" in lines["N" + finger].split() for finger in transistor.fingers)


@pytest.mark.parametrize("name", ["INVx1", "NAND3xp33", "BUFx8"])
def test_flavour_is_regular(settings, name):
    cell = netlist.read_cell(settings, name, "R")
    assert cell.flavour == "R" and cell.name.endswith("_ASAP7_75t_R")
    models = {line.split()[5] for line in device_lines(cell.instrumented_text)}
    assert models == {"nmos_rvt", "pmos_rvt"}


# INSTRUMENTED TEXT

@pytest.mark.parametrize("name", ["INVx1", "NAND3xp33", "BUFx8"])
def test_instrumented_text(settings, name):
    cell = netlist.read_cell(settings, name, "R")
    text = cell.instrumented_text
    fingers = [finger for t in cell.transistors for finger in t.fingers]

    # one source per finger
    sources = [line.split()[0] for line in text.splitlines() if line.startswith("vdvt_")]
    assert sorted(sources) == sorted(f"vdvt_{finger}" for finger in fingers)

    # one parameter per transistor
    parameters = [word for word in subckt_line(cell).split() if word.startswith("dvt_")]
    assert sorted(parameters) == sorted(f"dvt_{t.name}=0" for t in cell.transistors)

    # OSDI instance names, no width
    devices = device_lines(text)
    assert len(devices) == len(fingers)
    assert all(line.startswith("N") for line in devices)
    assert not any(re.search(r"\bW=", line, re.IGNORECASE) for line in devices)


def test_kit_text_has_no_shift(settings):
    cell = netlist.read_cell(settings, "INVx1", "R")
    assert "dvt_" not in cell.kit_text
    assert all(line.startswith("N") for line in device_lines(cell.kit_text))


# REFUSALS

def test_unknown_cell(settings):
    with pytest.raises(KitError, match="NOSUCHx1"):
        netlist.read_cell(settings, "NOSUCHx1", "R")


def test_missing_kit_netlist(edited, tmp_path):
    settings = edited((r"^netlist = .*$", f'netlist = "{tmp_path}/absent_{{flavour}}.sp"'))
    with pytest.raises(KitError, match="not found"):
        netlist.read_cell(settings, "INVx1", "R")


@pytest.fixture
def pair(edited):
    return edited((r"^netlist = .*$", f'netlist = "{CASES}/pair_{{flavour}}.sp"'),
                  (r"^cdl = .*$", f'cdl = "{CASES}/pair_{{flavour}}.cdl"'))


def test_matching_pair_reads(pair):
    cell = netlist.read_cell(pair, "TWOx1", "R")
    assert [(t.name, t.polarity, t.nfin, t.fingers) for t in cell.transistors] == [
        ("MM0", "n", 3, ["M0"]), ("MM1", "p", 3, ["M1"])]


def test_nfin_mismatch_refused(pair):
    with pytest.raises(KitError, match="TWOx2_ASAP7_75t_R.*do not match the CDL"):
        netlist.read_cell(pair, "TWOx2", "R")


# SIGMA AREA LAW

def transistor(nfin, length_nm=20.0):
    return netlist.Transistor("MM0", "n", "A", "Y", "VSS", length_nm, nfin)


def test_sigma_three_fins():
    assert netlist.sigma_volts(0.025, 20.0, transistor(3)) == pytest.approx(14.4338e-3, rel=1e-5)


def test_sigma_twenty_four_fins():
    assert netlist.sigma_volts(0.025, 20.0, transistor(24)) == pytest.approx(5.10310e-3, rel=1e-5)


def test_sigma_ratio():
    ratio = netlist.sigma_volts(0.025, 20.0, transistor(3)) / netlist.sigma_volts(0.025, 20.0, transistor(24))
    assert ratio == pytest.approx(8 ** 0.5, rel=1e-12)


def test_sigma_of_kit_buffer(settings):
    cell = netlist.read_cell(settings, "BUFx8", "R")
    sigmas = sorted(netlist.sigma_volts(settings.sigma0_volts("R"), settings.number("grid.lmin_nm"), t)
                    for t in cell.transistors)
    assert sigmas == pytest.approx([5.10310e-3] * 2 + [12.5e-3] * 2, rel=1e-5)


# GARBLED KIT FILES

@pytest.mark.parametrize("netlist_case, cdl_case, where, message", [
    ("garbled_nfin", "pair", "garbled_nfin_R.sp:16", "nfin must be a positive whole number, not 'three'"),
    ("garbled_value", "pair", "garbled_value_R.sp:5", "cannot read the number '2.1x4265'"),
    ("zero_value", "pair", "zero_value_R.sp:5", "value 0 is not positive"),
    ("pair", "garbled_nfin", "garbled_nfin_R.cdl:4", "nfin must be a positive whole number, not 'three'"),
])
def test_garbled_kit_file_names_file_and_line(edited, netlist_case, cdl_case, where, message):
    settings = edited((r"^netlist = .*$", f'netlist = "{CASES}/{netlist_case}_{{flavour}}.sp"'),
                      (r"^cdl = .*$", f'cdl = "{CASES}/{cdl_case}_{{flavour}}.cdl"'))
    with pytest.raises(KitError, match=re.escape(f"{where}: {message}")):
        netlist.read_cell(settings, "TWOx1", "R")


@pytest.mark.parametrize("text, value", [("10.3626", 10.3626), ("0.00931856f", 0.00931856e-15), ("2e-08", 2e-08),
                                         ("1.5MEG", 1.5e6), ("3k", 3e3)])
def test_kit_numbers_read(text, value):
    line = netlist.Line("r1 1 2 " + text, "kit.sp", 7)
    assert netlist._number(text, line) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2.1x4265", "1.0.0", "ten", "1e", ""])
def test_kit_number_that_ngspice_would_cut(text):
    line = netlist.Line("r1 1 2 " + text, "kit.sp", 7)
    with pytest.raises(KitError, match=r"^kit\.sp:7: cannot read the number"):
        netlist._number(text, line)


def test_model_value_that_ngspice_would_cut(edited, settings, tmp_path):
    from irva import kit

    lines = Path(kit.model_file(settings, "tt")).read_text().splitlines()
    number = next(index for index, line in enumerate(lines, 1) if index > 99 and " u0 " in line)
    lines[number - 1] = lines[number - 1].replace("0.0252", "0.0x252")
    copy = tmp_path / "7nm_TT.pm"
    copy.write_text("\n".join(lines) + "\n")
    changed = edited((r'^model = "\$PDK_ROOT/asap7/models/ngspice/7nm_TT\.pm"$', f'model = "{copy}"'))
    with pytest.raises(KitError, match=re.escape(f"{copy}:{number}: cannot read the value '0.0x252' of parameter u0")):
        kit.model_file(changed, "tt")
