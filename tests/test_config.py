import os
import re
import subprocess
from contextlib import contextmanager
from pathlib import Path

import pytest

from irva import arcs, characterise, cli, config, intervals, kit, netlist, sigmagates, validation
from irva.bench import Bench
from irva.config import ConfigError
from irva.kit import KitError

from conftest import CASES, CONFIG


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
    ("INVx1", "SL", "tt", "'SL' is not in 'flavours' (R, L)"),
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


# CHECKED AT COMMAND START
# Each refusal must come from the command's first step: the bench is never built and the out folder never made.

def refused(settings, tmp_path, monkeypatch, capsys, command="characterise"):
    monkeypatch.setattr(characterise, "Bench", NoBench)
    arguments = ["--config", settings.source, command, "INVx1", "--flavour", "R", "--run", "test",
                 "--out", str(tmp_path / "char"), "--jobs", "1"]
    arguments += ["--corner", "tt"] if command == "characterise" else ["--state", "A|"]
    assert cli.main(arguments) == 2
    assert not (tmp_path / "char").exists()
    return capsys.readouterr().err


def line(settings, pattern):
    """Line number of the first line of the configuration that matches pattern."""
    lines = Path(settings.source).read_text().splitlines()
    return next(number for number, text in enumerate(lines, start=1) if re.match(pattern, text))


def test_repository_config_validates(settings):
    assert validation.validate(settings) is settings


@pytest.mark.parametrize("command", ["characterise", "check-point"])
@pytest.mark.parametrize("key, value, message", [
    ("slew_index", "3", "= 3 is outside 'grid.slews_ps', which holds 3 points (indices 0 to 2)"),
    ("slew_index", "-1", "= -1 is outside 'grid.slews_ps', which holds 3 points (indices 0 to 2)"),
    ("load_index", "3", "= 3 is outside 'grid.loads_fF.INVx1', which holds 3 points (indices 0 to 2)"),
    ("load_index", "-1", "= -1 is outside 'grid.loads_fF.INVx1', which holds 3 points (indices 0 to 2)"),
    ("slew_index", "2.0", "must be a whole number, not 2.0"),
    ("load_index", '"0"', "must be a whole number, not '0'"),
])
def test_check_point_index_outside_the_grid_is_refused(edited, tmp_path, monkeypatch, capsys, command, key, value,
                                                        message):
    settings = edited((rf"^{key} = .*$", f"{key} = {value}"))
    assert refused(settings, tmp_path, monkeypatch, capsys, command) == \
        f"irva: {settings.source}:{line(settings, f'^{key} ')}: 'check_point.{key}' {message}\n"


@pytest.mark.parametrize("slew_index, load_index", [(0, 0), (2, 2), (0, 2), (2, 0)])
def test_check_point_index_at_each_end_of_the_grid_passes(edited, slew_index, load_index):
    validation.validate(edited((r"^slew_index = .*$", f"slew_index = {slew_index}"),
                               (r"^load_index = .*$", f"load_index = {load_index}")))


def test_missing_check_point_index_is_refused(edited, tmp_path, monkeypatch, capsys):
    settings = edited((r"^load_index = .*\n", ""))
    assert refused(settings, tmp_path, monkeypatch, capsys) == \
        f"irva: {settings.source}:{line(settings, r'^\[check_point\]')}: missing key 'check_point.load_index'\n"


@pytest.mark.parametrize("samples", [49, 201, 0])
@pytest.mark.parametrize("command", ["characterise", "check-point"])
def test_sample_count_outside_50_to_200_is_refused(edited, tmp_path, monkeypatch, capsys, command, samples):
    settings = edited((r"^montecarlo_samples = .*$", f"montecarlo_samples = {samples}"))
    assert refused(settings, tmp_path, monkeypatch, capsys, command) == \
        f"irva: {settings.source}:{line(settings, '^montecarlo_samples')}: 'montecarlo.montecarlo_samples' = " \
        f"{samples} is outside 50 to 200\n"


@pytest.mark.parametrize("samples", [50, 200])
def test_sample_count_at_50_and_200_passes(edited, samples):
    validation.validate(edited((r"^montecarlo_samples = .*$", f"montecarlo_samples = {samples}")))


def test_garbled_sample_count_is_refused(edited, tmp_path, monkeypatch, capsys):
    settings = edited((r"^montecarlo_samples = .*$", 'montecarlo_samples = "200"'))
    assert f"{settings.source}:{line(settings, '^montecarlo_samples')}: 'montecarlo.montecarlo_samples' must be a " \
           "whole number" in refused(settings, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("pattern, text, key, message", [
    (r"^slews_ps = .*$", "slews_ps = [10.0, 160.0, 40.0]", "grid.slews_ps", "40 follows 160"),
    (r"^slews_ps = .*$", "slews_ps = [10.0, 40.0, 40.0]", "grid.slews_ps", "40 follows 40"),
    (r"^BUFx8 = .*$", "BUFx8 = [46.08, 11.52, 184.32]", "grid.loads_fF.BUFx8", "11.52 follows 46.08"),
    (r"^XOR2xp5 = .*$", "XOR2xp5 = [1.44, 23.04, 23.04]", "grid.loads_fF.XOR2xp5", "23.04 follows 23.04"),
])
def test_axis_out_of_order_is_refused(edited, tmp_path, monkeypatch, capsys, pattern, text, key, message):
    settings = edited((pattern, text))
    assert refused(settings, tmp_path, monkeypatch, capsys) == \
        f"irva: {settings.source}:{line(settings, pattern)}: '{key}' must increase strictly, but {message}\n"


def test_axis_just_increasing_passes(edited):
    validation.validate(edited((r"^slews_ps = .*$", "slews_ps = [10.0, 40.0, 40.000001]")))


# UNKNOWN KEYS

HEADERS = sorted(set(re.findall(r"^(\[\[?[^\]]+\]\]?)$", CONFIG.read_text(), flags=re.MULTILINE)))


@pytest.mark.parametrize("header", HEADERS)
def test_unknown_key_in_every_section_is_refused(edited, tmp_path, monkeypatch, capsys, header):
    settings = edited((rf"^{re.escape(header)}$", f"{header}\nconfidense = 0.9"))
    table = header.strip("[]") + ("[0]" if header.startswith("[[") else "")
    key = f"{table}.confidense"
    if header == "[grid.loads_fF]":
        message = "'grid.loads_fF.confidense' must be a non-empty list of numbers"
    else:
        message = f"unknown key '{key}'"
    assert refused(settings, tmp_path, monkeypatch, capsys) == \
        f"irva: {settings.source}:{line(settings, '^confidense')}: {message}\n"


@pytest.mark.parametrize("pattern, text, key, named", [
    (r"^confidence = .*$", "confidence = 0.95\nconfidense = 0.95", "montecarlo.confidense", r"^confidense"),
    (r"^seed = .*$", "seed = 20261219\nsed = 1", "sed", r"^sed"),
    (r"^\[pvt\]$", "[pvts]\ntemperatures = [25]\n\n[pvt]", "pvts", r"^\[pvts\]"),
    (r"^top = \"chain\"$", 'top = "chain"\ntopp = "chain"', "paths.cases.chain.topp", r"^topp"),
    (r"^vdd = 0\.63$", "vdd = 0.63\nvddd = 0.63", "corners[1].vddd", r"^vddd"),
])
def test_misspelt_key_is_named_with_its_line(edited, tmp_path, monkeypatch, capsys, pattern, text, key, named):
    settings = edited((pattern, text))
    number = line(settings, named)
    assert refused(settings, tmp_path, monkeypatch, capsys) == \
        f"irva: {settings.source}:{number}: unknown key '{key}'\n"


@pytest.mark.parametrize("command", ["characterise", "check-point"])
def test_loads_misspelt_for_the_cell_run_are_refused(edited, tmp_path, monkeypatch, capsys, command):
    settings = edited((r"^INVx1 = ", "INVX1 = "))
    assert refused(settings, tmp_path, monkeypatch, capsys, command) == \
        f"irva: {settings.source}:{line(settings, r'^\[grid\.loads_fF\]')}: missing key 'grid.loads_fF.INVx1'\n"


def test_loads_misspelt_for_any_listed_cell_stop_the_probe(edited, tmp_path, monkeypatch, capsys):
    deckless(monkeypatch)
    settings = edited((r"^MAJIxp5 = ", "MAJIxP5 = "))
    assert cli.main(commands(settings, tmp_path / "out", tmp_path)["probe"]) == 2
    assert capsys.readouterr().err == \
        f"irva: {settings.source}:{line(settings, r'^\[grid\.loads_fF\]')}: missing key 'grid.loads_fF.MAJIxp5'\n"


def test_loads_of_a_cell_out_of_the_list_are_still_checked(edited, tmp_path, monkeypatch, capsys):
    kept = (r"^cells = .*$", 'cells = ["INVx1", "NAND3xp33"]')
    validation.validate(edited(kept))
    settings = edited(kept, (r"^MAJIxp5 = .*$", "MAJIxp5 = [1.44, 23.04, 5.76]"))
    assert refused(settings, tmp_path, monkeypatch, capsys) == \
        f"irva: {settings.source}:{line(settings, '^MAJIxp5')}: 'grid.loads_fF.MAJIxp5' must increase strictly, " \
        "but 5.76 follows 23.04\n"


@pytest.mark.parametrize("pattern, text, named, message", [
    (r"^sigma_corner = .*$", 'sigma_corner = "typical"', r"^sigma_corner",
     "'grid.sigma_corner' = 'typical' names no corner of 'corners' (tt, ss, ff)"),
    (r'^name = "ff"$', 'name = "tt"  # again', r'^name = "tt"  # again',
     "'corners[2].name' repeats the corner name 'tt'"),
    (r"^temperature = 100$", 'temperature = "hot"', r"^temperature = \"hot\"",
     "'corners[1].temperature' must be a number, not 'hot'"),
    (r"^supplies = .*$", "supplies = 0.7", r"^supplies", "'pvt.supplies' must be a non-empty list of numbers"),
    (r"^constants = \{ s1 = 1", "constants = { s1 = 2", r"^constants = \{ s1 = 2",
     "'paths.cases.chain.constants.s1' must be 0 or 1, not 2.0"),
    (r"^R = 25\.0\n", "", r"^\[sigma0_mV\]", "missing key 'sigma0_mV.R'"),
])
def test_garbled_value_is_refused_at_command_start(edited, tmp_path, monkeypatch, capsys, pattern, text, named,
                                                   message):
    settings = edited((pattern, text))
    assert refused(settings, tmp_path, monkeypatch, capsys) == \
        f"irva: {settings.source}:{line(settings, named)}: {message}\n"


def test_key_lines_follow_tables_and_arrays():
    text = ('top = 1\n[a]\nb = [\n  [1, 2],\n  [3],\n]\nc = "x # [y]"  # note\n[[d]]\ne = 1\n[[d]]\ne = 2\n'
            '[a.f]\n"g" = { h = 1 }\n')
    lines = validation.key_lines(text)
    assert lines == {"top": 1, "a": 2, "a.b": 3, "a.c": 7, "d": 8, "d[0]": 8, "d[0].e": 9, "d[1]": 10,
                     "d[1].e": 11, "a.f": 12, "a.f.g": 13}


# UNSEEN POINTS AGAINST THE GRID

@pytest.mark.parametrize("command", ["characterise", "check-point"])
@pytest.mark.parametrize("changes, message", [
    ([(r"^span_sigma = .*$", "span_sigma = 5.0")], "'unseen.offgrid_sigmas[0]' = -5 lies outside the grid's +-5 "
                                                  "sigma, with 'variation.span_sigma' = 5"),
    ([(r"^grid_points = .*$", "grid_points = 13")], "'unseen.offgrid_sigmas[0]' = -5 lies on a grid line, with "
                                                   "'variation.span_sigma' = 6"),
])
def test_offgrid_pairs_that_do_not_fit_the_grid_are_refused(edited, tmp_path, monkeypatch, capsys, command,
                                                            changes, message):
    settings = edited(*changes)
    err = refused(settings, tmp_path, monkeypatch, capsys, command)
    assert err.startswith(f"irva: {settings.source}:{line(settings, '^offgrid_sigmas')}: {message} at line "
                          f"{line(settings, '^span_sigma')}")


@pytest.mark.parametrize("pattern, text, message", [
    (r"^grid_points = .*$", "grid_points = 1", "'variation.grid_points' = 1 must be at least 2"),
    (r"^span_sigma = .*$", "span_sigma = 0.0", "'variation.span_sigma' = 0 must be positive"),
    (r"^span_sigma = .*$", "span_sigma = -6.0", "'variation.span_sigma' = -6 must be positive"),
])
def test_sampled_grid_without_a_step_is_refused(edited, tmp_path, monkeypatch, capsys, pattern, text, message):
    settings = edited((pattern, text))
    assert refused(settings, tmp_path, monkeypatch, capsys) == \
        f"irva: {settings.source}:{line(settings, pattern)}: {message}\n"


@pytest.mark.parametrize("pattern, text", [
    (r"^span_sigma = .*$", "span_sigma = 5.01"),   # just over the widest pair of 5 sigma
    (r"^grid_points = .*$", "grid_points = 11"),   # a step of 1.2 sigma leaves every pair between two lines
    (r"^grid_points = .*$", "grid_points = 2"),
])
def test_offgrid_pairs_inside_the_grid_pass(edited, pattern, text):
    validation.validate(edited((pattern, text)))


# RESAMPLES OF EACH LIBRARY

def served(resamples, confidence):
    """Most comparisons of one library that the resamples serve, by the interval module's own rule."""
    comparisons = 1
    while intervals.resamples_needed(intervals.joint_level(confidence, comparisons + 1)) <= resamples:
        comparisons += 1
    return comparisons


def too_few(settings, resamples, comparisons, flavour):
    level = intervals.joint_level(settings.number("montecarlo.confidence"), comparisons)
    return f"{settings.source}:{line(settings, '^bootstrap_resamples')}: 'montecarlo.bootstrap_resamples' = " \
           f"{resamples} leaves fewer than 10 resamples in each tail at the joint level {100 * level:.4f} % of the " \
           f"{comparisons} comparisons of the {flavour} library, which needs {intervals.resamples_needed(level)}"


def test_side_states_are_those_of_the_arcs(settings):
    found = validation.side_states(settings)
    corner = settings.text("grid.sigma_corner")
    cells = settings.texts("cells")
    names = [kit.cell_name(cell, flavour) for flavour in settings.texts("flavours") for cell in cells]
    assert sorted(found) == sorted(names)
    for name in names:
        assert found[name] == {state.name for state in arcs.read_arcs(settings, name, corner).states}, name
    assert validation.comparisons(settings) == {
        flavour: 4 * sum(len(found[kit.cell_name(cell, flavour)]) for cell in cells)
        for flavour in settings.texts("flavours")}


def test_configured_resamples_serve_every_library(settings):
    most = served(settings.count("montecarlo.bootstrap_resamples"), settings.number("montecarlo.confidence"))
    assert f"which 100,000 do up to m = {most}." in CONFIG.read_text()
    assert max(validation.comparisons(settings).values()) <= most
    validation.check_resamples(settings)


@pytest.mark.parametrize("counts, flavour", [
    ({"R": "past", "L": "most"}, "R"),
    ({"R": "most", "L": "past"}, "L"),
    ({"R": "past", "L": 4}, "R"),
    ({"R": 4, "L": "past"}, "L"),
    ({"R": "most", "L": 4}, None),
    ({"R": 4, "L": "most"}, None),
    ({"R": "most", "L": "most"}, None),
])
def test_library_just_past_the_resamples_is_refused(settings, counts, flavour):
    # the larger library decides, in either order
    most = served(100000, 0.95)
    counts = {name: {"most": most, "past": most + 1}.get(count, count) for name, count in counts.items()}
    if flavour is None:
        validation.refuse_few_resamples(settings, counts)
    else:
        with pytest.raises(ConfigError) as error:
            validation.refuse_few_resamples(settings, counts)
        assert str(error.value) == too_few(settings, 100000, most + 1, flavour)


@pytest.mark.parametrize("less, refused_here", [(0, False), (1, True)])
def test_resamples_just_under_the_configured_libraries_are_refused(edited, less, refused_here):
    counts = validation.comparisons(edited())
    flavour = max(counts, key=counts.get)
    needed = intervals.resamples_needed(intervals.joint_level(0.95, counts[flavour]))
    settings = edited((r"^bootstrap_resamples = .*$", f"bootstrap_resamples = {needed - less}"))
    if not refused_here:
        validation.check_resamples(settings)
        return
    with pytest.raises(ConfigError) as error:
        validation.check_resamples(settings)
    assert str(error.value) == too_few(settings, needed - 1, counts[flavour], flavour)


@pytest.mark.parametrize("text, named, message", [
    ("", r"^\[montecarlo\]", "missing key 'montecarlo.bootstrap_resamples'"),
    ('bootstrap_resamples = "100000"\n', "^bootstrap_resamples",
     "'montecarlo.bootstrap_resamples' must be a whole number, not '100000'"),
    ("bootstrap_resamples = 1e5\n", "^bootstrap_resamples",
     "'montecarlo.bootstrap_resamples' must be a whole number, not 100000.0"),
])
def test_missing_or_garbled_resamples_are_refused(edited, text, named, message):
    settings = edited((r"^bootstrap_resamples = .*\n", text))
    with pytest.raises(ConfigError) as error:
        validation.check_resamples(settings)
    assert str(error.value) == f"{settings.source}:{line(settings, named)}: {message}"


@pytest.mark.parametrize("value", ["1.0", "0.0"])
def test_confidence_outside_0_to_1_is_refused_with_the_resamples(edited, value):
    settings = edited((r"^confidence = .*$", f"confidence = {value}"))
    with pytest.raises(ConfigError) as error:
        validation.check_resamples(settings)
    assert str(error.value) == f"{settings.source}:{line(settings, '^confidence')}: confidence must lie strictly " \
                               f"between 0 and 1, got {float(value)!r}"


# Every command that runs decks or judges their intervals refuses too few resamples before its first deck. A
# characterise at another corner than the sigma corner is refused as well, because the run it belongs to would
# stop at its library.
@pytest.mark.parametrize("command", ["characterise", "characterise-ss", "check-point", "gates", "library"])
def test_too_few_resamples_stop_the_command_first(edited, tmp_path, monkeypatch, capsys, command):
    deckless(monkeypatch)

    def loaded(*arguments):
        raise AssertionError("records were read before the resamples were checked")
    monkeypatch.setattr(sigmagates, "load", loaded)
    counts = validation.comparisons(edited())
    flavour = max(counts, key=counts.get)
    needed = intervals.resamples_needed(intervals.joint_level(0.95, counts[flavour]))
    settings = edited((r"^bootstrap_resamples = .*$", f"bootstrap_resamples = {needed - 1}"))
    out = tmp_path / "char"
    found = commands(settings, out, tmp_path)
    found["characterise-ss"] = [text.replace("tt", "ss") if text == "tt" else text for text in found["characterise"]]
    found["gates"] = ["--config", settings.source, "gates", "--run", "t", "--char", str(out),
                      "--report", str(out / "gates" / "sigma.json")]
    assert cli.main(found[command]) == 2
    assert capsys.readouterr().err == f"irva: {too_few(settings, needed - 1, counts[flavour], flavour)}\n"
    assert not out.exists() and not (tmp_path / "fragments").exists()


# CI SAMPLE

@pytest.mark.parametrize("case, message", [
    ("ci_unknown_key.toml", ":7: unknown key 'states[0].corner'"),
    ("ci_misspelt_fresh.toml", ":1: unknown key 'frsh'"),
    ("ci_garbled.toml", ": not valid TOML"),
])
@pytest.mark.parametrize("what", ["states", "cells"])
def test_garbled_ci_sample_is_refused(edited, tmp_path, capsys, case, message, what):
    settings = edited()
    (tmp_path / "ci.toml").write_text((CASES / case).read_text())
    assert cli.main(["--config", settings.source, "list", what, "--ci"]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"irva: {tmp_path / 'ci.toml'}{message}") and "Traceback" not in err


# OUTPUT FOLDERS

def deckless(monkeypatch):
    """Every step that runs decks or writes results stops the test if it is reached."""
    def reached(*arguments, **options):
        raise AssertionError("a step ran before the output folder was checked")
    monkeypatch.setattr(characterise, "Bench", NoBench)
    for module, name in ((cli.probe, "slow_corner_probe"), (cli.paths, "check"), (cli.paths, "path_sigma"),
                         (cli.histograms, "write"), (cli.reports, "run_report"), (cli.library, "build"),
                         (cli.library, "fragment")):
        monkeypatch.setattr(module, name, reached)


def commands(settings, out, tmp_path):
    (tmp_path / "tt").mkdir(exist_ok=True)
    (tmp_path / "tt" / "a.lib").write_text("library (a) {}\n")
    (tmp_path / "pending").write_text("# open items\n")
    config = ["--config", settings.source]
    return {
        "characterise": config + ["characterise", "INVx1", "--flavour", "R", "--corner", "tt", "--run", "t",
                                  "--out", str(out), "--jobs", "1"],
        "check-point": config + ["check-point", "INVx1", "--flavour", "R", "--state", "A|", "--run", "t",
                                 "--out", str(out), "--jobs", "1"],
        "probe": config + ["probe", "--run", "t", "--out", str(out / "probe.json"), "--jobs", "1"],
        "paths": config + ["paths", "--corners", "tt", "--lib", str(tmp_path / "{corner}" / "*.lib"),
                           "--out", str(out)],
        "path-sigma": config + ["path-sigma", "--run", "t", "--lib", str(tmp_path / "{corner}" / "*.lib"),
                                "--pending", str(tmp_path / "pending"), "--out", str(out),
                                "--report", str(tmp_path / "path_sigma.md"), "--jobs", "1"],
        "report": config + ["report", "--run", "t", "--out", str(out)],
        "histograms": config + ["histograms", "--run", "t", "--out", str(out)],
        "library": config + ["library", "--run", "t", "--fragments", str(tmp_path / "fragments"),
                             "--out", str(out)],
        "fragment": config + ["fragment", "INVx1_ASAP7_75t_R", "--out", str(out / "INVx1_ASAP7_75t_R.lib")],
    }


@pytest.mark.parametrize("command", ["characterise", "check-point", "probe", "paths", "path-sigma", "report",
                                     "histograms", "library", "fragment"])
def test_out_folder_in_place_of_a_file_is_refused(settings, tmp_path, monkeypatch, capsys, command):
    deckless(monkeypatch)
    (tmp_path / "taken").write_text("a file, not a folder\n")
    assert cli.main(commands(settings, tmp_path / "taken" / "char", tmp_path)[command]) == 2
    err = capsys.readouterr().err
    assert re.fullmatch(rf"irva: {re.escape(str(tmp_path / 'taken'))}\S*: output folder cannot be written "
                        r"\(.+\)\n", err)
    assert (tmp_path / "taken").read_text() == "a file, not a folder\n"


@contextmanager
def unwritable(folder):
    """A folder that this user cannot write: immutable for root, whom permissions do not stop, and without write
    permission for anyone else."""
    folder.mkdir(parents=True)
    root = os.geteuid() == 0
    if root:
        subprocess.run(["chattr", "+i", str(folder)], check=True)
    else:
        folder.chmod(0o555)
    try:
        yield folder
    finally:
        if root:
            subprocess.run(["chattr", "-i", str(folder)], check=True)
        else:
            folder.chmod(0o755)


@pytest.mark.parametrize("command, inside", [("characterise", "tt"), ("check-point", "tt/states"), ("paths", "")])
def test_read_only_out_folder_is_refused(settings, tmp_path, monkeypatch, capsys, command, inside):
    deckless(monkeypatch)
    out = tmp_path / "char"
    with unwritable(out / inside):
        assert cli.main(commands(settings, out, tmp_path)[command]) == 2
        assert re.fullmatch(rf"irva: {re.escape(str(out / inside))}: output folder cannot be written \(.+\)\n",
                            capsys.readouterr().err)
        assert list((out / inside).iterdir()) == []


@pytest.mark.parametrize("command", ["characterise", "check-point", "paths"])
def test_out_folder_refused_by_the_system_is_refused(settings, tmp_path, monkeypatch, capsys, command):
    deckless(monkeypatch)
    out = tmp_path / "char"
    out.mkdir()
    opener = cli.os.open

    def read_only(path, *arguments, **options):
        if str(path).startswith(str(out)):
            raise PermissionError(13, "Permission denied", str(path))
        return opener(path, *arguments, **options)

    monkeypatch.setattr(cli.os, "open", read_only)
    assert cli.main(commands(settings, out, tmp_path)[command]) == 2
    assert re.fullmatch(rf"irva: {re.escape(str(out))}\S*: output folder cannot be written \(Permission denied\)\n",
                        capsys.readouterr().err)


@pytest.mark.parametrize("command, folder, name", [
    ("characterise", "tt", "INVx1_ASAP7_75t_R"),
    ("check-point", "tt/states", "INVx1_ASAP7_75t_R.A_"),
])
def test_second_command_on_the_same_outputs_is_refused(settings, tmp_path, monkeypatch, capsys, command, folder,
                                                       name):
    import fcntl

    deckless(monkeypatch)
    out = tmp_path / "char"
    (out / folder).mkdir(parents=True)
    lock = out / folder / f"{name}.lock"
    with lock.open("w") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        assert cli.main(commands(settings, out, tmp_path)[command]) == 2
        assert capsys.readouterr().err == \
            f"irva: {out / folder}: in use by another irva command writing {name} there (it holds {lock})\n"

    # once the first command has ended, the same command gets past the lock to its first deck
    with pytest.raises(AssertionError, match="a bench was built"):
        cli.main(commands(settings, out, tmp_path)[command])


def test_other_cell_in_a_folder_in_use_runs(settings, tmp_path, monkeypatch):
    import fcntl

    deckless(monkeypatch)
    out = tmp_path / "char"
    (out / "tt").mkdir(parents=True)
    with (out / "tt" / "INVx1_ASAP7_75t_R.lock").open("w") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        arguments = commands(settings, out, tmp_path)["characterise"]
        arguments[arguments.index("INVx1")] = "NAND3xp33"
        with pytest.raises(AssertionError, match="a bench was built"):
            cli.main(arguments)
