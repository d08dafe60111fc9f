import re

import pytest

from irva import characterise, cli, config, kit, netlist
from irva.bench import Bench
from irva.config import ConfigError
from irva.kit import KitError

from conftest import CONFIG


# MISSING KEYS

@pytest.mark.parametrize("key, line, read", [
    ("window.first_hold_ps", r"^first_hold_ps = .*\n", lambda settings: settings.number("window.first_hold_ps")),
    ("sigma0_mV.R", r"^R = 25\.0\n", lambda settings: settings.sigma0_volts("R")),
    ("grid.loads_fF.INVx1", r"^INVx1 = .*\n", lambda settings: settings.loads("INVx1")),
    ("corners[1].vdd", r"^vdd = 0\.63\n", lambda settings: settings.corner("ss")),
])
def test_missing_key_is_named(edited, key, line, read):
    settings = edited((line, ""))
    with pytest.raises(ConfigError, match=re.escape(key)):
        read(settings)


def test_missing_key_stops_bench(edited):
    settings = edited((r"^first_hold_ps = .*\n", ""))
    with pytest.raises(ConfigError, match=r"window\.first_hold_ps"):
        Bench(settings, "INVx1", "R", "tt")


# GARBLED KEYS

@pytest.mark.parametrize("value", ['"400"', "true", "nan", "[400.0]", "inf"])
def test_garbled_number_is_named(edited, value):
    settings = edited((r"^first_hold_ps = .*$", f"first_hold_ps = {value}"))
    with pytest.raises(ConfigError, match=r"window\.first_hold_ps"):
        settings.number("window.first_hold_ps")


@pytest.mark.parametrize("value", ["2.5", "true", '"2"'])
def test_garbled_count_is_named(edited, value):
    settings = edited((r"^window_doublings = .*$", f"window_doublings = {value}"))
    with pytest.raises(ConfigError, match=r"window\.window_doublings"):
        settings.count("window.window_doublings")


@pytest.mark.parametrize("value", ["[]", '[10.0, "40", 160.0]', "[10.0, nan]", "40.0"])
def test_garbled_list_is_named(edited, value):
    settings = edited((r"^slews_ps = .*$", f"slews_ps = {value}"))
    with pytest.raises(ConfigError, match=r"grid\.slews_ps"):
        settings.numbers("grid.slews_ps")


def test_empty_cell_list_is_named(edited):
    settings = edited((r"^cells = .*$", "cells = []"))
    with pytest.raises(ConfigError, match="cells"):
        settings.texts("cells")


def test_garbled_corner_is_named(edited):
    settings = edited((r"^temperature = 100$", "temperature = nan"))
    with pytest.raises(ConfigError, match=r"corners\[1\]\.temperature"):
        settings.corners()


def test_garbled_sigma_is_named(edited):
    settings = edited((r"^R = 25\.0$", 'R = "25"'))
    with pytest.raises(ConfigError, match=r"sigma0_mV\.R"):
        settings.sigma0_volts("R")


# FILE

def test_garbled_toml(tmp_path):
    path = tmp_path / "irva.toml"
    path.write_text(CONFIG.read_text() + "\n[window\nfirst_hold_ps = \n")
    with pytest.raises(ConfigError, match="not valid TOML"):
        config.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(ConfigError, match="not found"):
        config.load(tmp_path / "absent.toml")


def test_repository_config_reads(settings):
    assert settings.sigma0_volts("R") == pytest.approx(0.025)
    assert settings.number("window.first_hold_ps") == 400.0
    assert [corner["name"] for corner in settings.corners()] == ["tt", "ss", "ff"]


# SIGMA0

@pytest.mark.parametrize("value", ["0.0", "-25.0"])
def test_sigma0_must_be_positive(edited, value):
    settings = edited((r"^R = 25\.0$", f"R = {value}"))
    with pytest.raises(ConfigError, match=r"sigma0_mV\.R"):
        settings.sigma0_volts("R")


# KIT

def test_unknown_kit(edited):
    settings = edited((r'^kit = .*$', 'kit = "nokit"'))
    with pytest.raises(KitError, match="nokit"):
        kit.check_kit(settings)
    with pytest.raises(KitError, match="nokit"):
        kit.netlist_file(settings, "R")
    with pytest.raises(KitError, match="nokit"):
        netlist.read_cell(settings, "INVx1", "R")


def test_corner_must_match_the_kit_header(edited):
    from irva.bench import Bench
    from irva.kit import KitError

    settings = edited((r"^vdd = 0\.63$", "vdd = 0.65"))
    with pytest.raises(KitError, match="vdd 0.65 differs from the kit Liberty's nom_voltage 0.63"):
        Bench(settings, "INVx1", "R", "ss")


# TARGETS

class NoBench:
    def __init__(self, *arguments):
        raise AssertionError("a bench was built for a target that the configuration does not list")


@pytest.mark.parametrize("cell, flavour, corner, message", [
    ("INVx1", "L", "tt", "'L' is not in 'flavours' (R)"),
    ("NOR2xp33", "R", "tt", "'NOR2xp33' is not in 'cells' (INVx1, NAND3xp33, AOI22xp5, XOR2xp5, MAJIxp5, BUFx8, NAND2xp33)"),
    ("INVx1", "R", "typical", "'typical' is not in 'corners' (tt, ss, ff)"),
])
@pytest.mark.parametrize("command", ["characterise", "refine"])
def test_unlisted_target_is_refused(settings, tmp_path, monkeypatch, capsys, command, cell, flavour, corner,
                                    message):
    monkeypatch.setattr(characterise, "Bench", NoBench)
    monkeypatch.setattr(cli, "Bench", NoBench)
    refined = (CONFIG.parent / "refined.toml").read_text()
    arguments = ["--config", settings.source, command, cell, "--flavour", flavour, "--corner", corner, "--jobs", "1"]
    if command == "characterise":
        arguments += ["--run", "test", "--out", str(tmp_path / "char")]
    assert cli.main(arguments) == 2
    assert capsys.readouterr().err == f"irva: {settings.source}: {message}\n"
    assert not (tmp_path / "char").exists()
    assert (CONFIG.parent / "refined.toml").read_text() == refined


def test_listed_target_passes(settings):
    for cell in ("INVx1", "NAND3xp33"):
        for corner in ("tt", "ss", "ff"):
            settings.check_target(cell, "R", corner)


# CI SAMPLE STATES

@pytest.mark.parametrize("entry, message", [
    ('cell = "NOR2xp33_ASAP7_75t_R"\nstate = "A|B=0"', r"states\[0\]: NOR2xp33_ASAP7_75t_R is not configured"),
    ('cell = "AOI22xp5_ASAP7_75t_R"', r"states\[0\] must hold exactly 'cell' and 'state'"),
    ('cell = "AOI22xp5_ASAP7_75t_R"\nstate = ""', r"states\[0\] must hold exactly 'cell' and 'state', both names"),
])
def test_ci_state_of_an_unconfigured_or_garbled_entry(edited, tmp_path, capsys, entry, message):
    settings = edited()
    (tmp_path / "ci.toml").write_text(f'fresh = ["INVx1_ASAP7_75t_R"]\n\n[[states]]\n{entry}\n')
    assert cli.main(["--config", settings.source, "list", "states", "--ci"]) == 2
    assert re.search(rf"ci.toml: {message}", capsys.readouterr().err)


def test_ci_states_listed(edited, tmp_path, capsys):
    settings = edited()
    (tmp_path / "ci.toml").write_text('fresh = ["INVx1_ASAP7_75t_R"]\n\n[[states]]\ncell = "AOI22xp5_ASAP7_75t_R"\n'
                                      'state = "A1|A2=1,B1=1,B2=0"\n')
    assert cli.main(["--config", settings.source, "list", "states", "--ci"]) == 0
    assert capsys.readouterr().out == "AOI22xp5\tR\tA1|A2=1,B1=1,B2=0\n"
