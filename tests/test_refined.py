import shutil
import tomllib

import pytest

from irva import characterise, cli, config, files, gates, kit, nominal, refined, validation
from irva.config import ConfigError

from conftest import CASES, CONFIG

REFINED = CONFIG.parent / "refined.toml"
PENDING = CONFIG.parent.parent / "signoff" / "pending"
INV = "INVx1_ASAP7_75t_R"
NAND3 = "NAND3xp33_ASAP7_75t_R"


def pointing(edited, path):
    return edited((r"^refined = .*$", f'refined = "{path}"'))


def without(tmp_path, full_name, corner):
    """A copy of the committed file in the configuration's folder, less one entry."""
    data = tomllib.loads(REFINED.read_text())
    del data[full_name][corner]
    path = tmp_path / "refined.toml"
    path.write_text(refined.text(data, cli.REFINED_HEAD))
    return path


# COMMITTED FILE

def test_committed_file_passes(settings):
    # a target not characterised yet stands on the pending list by its presence row, and needs no entry
    data = refined.read(settings)
    pending = gates.read_pending(PENDING)
    for cell in settings.texts("cells"):
        for flavour in settings.texts("flavours"):
            for corner in settings.corners():
                full_name = kit.cell_name(cell, flavour)
                if (full_name not in data or corner["name"] not in data[full_name]) and \
                        gates.listed(pending, f"irva:liberty:{full_name}/{corner['name']}/present"):
                    continue
                entry = refined.entry(settings, full_name, corner["name"])
                sigma = corner["name"] == settings.text("grid.sigma_corner")
                assert set(entry) == set(refined.KEYS + (refined.SIGMA_KEYS if sigma else ()))
    assert data[INV]["tt"]["slews_ps"] == [10.0, 40.0, 100.0, 160.0]
    assert refined.text(data, cli.REFINED_HEAD) == REFINED.read_text()


def test_run_from_another_folder(settings, tmp_path, monkeypatch):
    expected = refined.read(settings)
    monkeypatch.chdir(tmp_path)
    moved = config.load(CONFIG)
    assert refined.path(moved) == CONFIG.parent / "refined.toml"
    assert refined.read(moved) == expected


# GARBLED ENTRIES

TT = f"{INV}.tt"


@pytest.mark.parametrize("case, message", [
    ("true", f"{TT}.slews_ps[2] must be a number, not true"),
    ("quoted", f'{TT}.slews_ps[1] must be a number, not "40"'),
    ("scalar", f"{TT}.slews_ps must be a list of numbers, not 40"),
    ("empty", f"{TT}.slews_ps must hold at least two numbers, not 0"),
    ("one", f"{TT}.slews_ps must hold at least two numbers, not 1"),
    ("decrease", f"{TT}.slews_ps[2] must be greater than 40, not 30"),
    ("repeat", f"{TT}.slews_ps[2] must be greater than 40, not 40"),
    ("zero", f"{TT}.slews_ps[0] must be positive, not 0"),
    ("negative", f"{TT}.slews_ps[0] must be positive, not -10"),
    ("nan", f"{TT}.slews_ps[1] must be finite, not nan"),
    ("inf", f"{TT}.slews_ps[2] must be finite, not inf"),
    ("nokit", "INVx1_nokit_R is not a cell of 'cells' and 'flavours' in {config}"),
    ("unconfigured", "NOR2xp33_ASAP7_75t_R is not a cell of 'cells' and 'flavours' in {config}"),
    ("flavour", "INVx1_ASAP7_75t_SL is not a cell of 'cells' and 'flavours' in {config}"),
    ("corner", f"{INV}.typical names no corner of 'corners' in {{config}}"),
    ("key", f"{TT}.slew_ps is not a key of a refined entry "
            "(slews_ps, loads_ff, sigma_slews_ps, sigma_loads_ff)"),
    ("sigma_ss", f"{INV}.ss.sigma_slews_ps belongs to the sigma corner tt ('grid.sigma_corner' in {{config}}) only"),
    ("no_sigma", f"{TT}.sigma_loads_ff is missing"),
    ("no_loads", f"{INV}.ff.loads_ff is missing"),
    ("cell_scalar", f"{INV} must be a table of corners, not [10, 40]"),
    ("corner_scalar", f"{TT} must be a table, not 3"),
    ("other", f"{NAND3}.ss.loads_ff[2] must be greater than 5.76, not 5.76"),
])
def test_garbled_entry_is_named(edited, case, message):
    path = CASES / f"refined_{case}.toml"
    settings = pointing(edited, path)
    expected = f"{path}: {message.format(config=settings.source)}"
    with pytest.raises(ConfigError) as error:
        refined.read(settings)
    assert str(error.value) == expected

    # every entry is checked, also where another one is asked for
    with pytest.raises(ConfigError) as error:
        refined.entry(settings, INV, "tt")
    assert str(error.value) == expected


def test_syntax_error_names_line(edited):
    path = CASES / "refined_syntax.toml"
    with pytest.raises(ConfigError) as error:
        refined.read(pointing(edited, path))
    assert str(error.value).startswith(f"{path}: not valid TOML (")
    assert "line 3" in str(error.value)


def test_missing_file(edited, tmp_path):
    settings = pointing(edited, tmp_path / "absent.toml")
    with pytest.raises(ConfigError) as error:
        refined.read(settings)
    assert str(error.value) == f"{tmp_path / 'absent.toml'}: refined indices not found (key 'refined' of {settings.source})"


def test_relative_path_follows_configuration(edited, tmp_path, monkeypatch):
    settings = edited()
    assert refined.path(settings) == tmp_path / "refined.toml"
    with pytest.raises(ConfigError, match="refined indices not found"):
        refined.read(settings)
    shutil.copy(REFINED, tmp_path / "refined.toml")
    monkeypatch.chdir(tmp_path.parent)
    assert refined.read(settings)[INV]["tt"]["loads_ff"] == pytest.approx([1.44, 2.52, 5.76, 23.04])


# MISSING ENTRY

class NoBench:
    def __init__(self, *arguments):
        raise AssertionError("a bench was built although the target should have been refused")


def test_missing_entry_stops_characterise(edited, tmp_path, monkeypatch, capsys):
    path = without(tmp_path, NAND3, "tt")
    settings = edited()
    expected = f"{path}: no entry {NAND3}.tt (run irva refine NAND3xp33 --flavour R --corner tt)"
    with pytest.raises(ConfigError) as error:
        characterise.refined_grid(settings, NAND3, "tt")
    assert str(error.value) == expected
    assert characterise.refined_grid(settings, NAND3, "ss")["slews_ps"] == [10.0, 40.0, 130.0, 160.0]

    monkeypatch.setattr(characterise, "Bench", NoBench)
    out = tmp_path / "char"
    assert cli.main(["--config", settings.source, "characterise", "NAND3xp33", "--flavour", "R", "--corner", "tt",
                     "--run", "test", "--out", str(out), "--jobs", "1"]) == 2
    assert capsys.readouterr().err == f"irva: {expected}\n"
    assert not out.exists()


# REFINE

class StubBench:
    def __init__(self, settings, cell, flavour, corner):
        self.name = kit.cell_name(cell, flavour)


@pytest.fixture
def searched(monkeypatch):
    """Refine without ngspice: the search returns the committed NAND3xp33 tt indices."""
    calls = []

    committed = tomllib.loads(REFINED.read_text())[NAND3]["tt"]

    def search(bench, slews, loads, rounds, limit_pct, limit_ps, workers):
        calls.append(bench.name)
        return committed["slews_ps"], committed["loads_ff"]

    monkeypatch.setattr(cli, "Bench", StubBench)
    monkeypatch.setattr(nominal, "refine", search)
    monkeypatch.setattr(characterise, "refine_sigma", lambda settings, bench, workers: (committed["sigma_slews_ps"],
                                                                                       committed["sigma_loads_ff"]))
    return calls


def refine(settings, cell, corner):
    return cli.main(["--config", settings.source, "refine", cell, "--flavour", "R", "--corner", corner,
                     "--jobs", "1"])


def test_refine_adds_missing_entry(edited, tmp_path, monkeypatch, searched):
    path = without(tmp_path, NAND3, "tt")
    settings = edited()
    written = []
    atomic = files.write_atomic
    monkeypatch.setattr(files, "write_atomic", lambda target, text: written.append(target) or atomic(target, text))

    assert refine(settings, "NAND3xp33", "tt") == 0
    assert searched == [NAND3]
    assert written == [path]
    assert path.read_text() == REFINED.read_text()
    assert path.read_text().startswith(cli.REFINED_HEAD)


def test_refine_checks_other_entries_first(edited, tmp_path, searched, capsys):
    path = tmp_path / "refined.toml"
    entry = f"[{NAND3}.ss]\nloads_ff = [1.44, 2.52, 5.76, 23.04]\nslews_ps = [10, 40, 130, 160]"
    original = REFINED.read_text().replace(entry, entry.replace("160]", "true]"))
    assert REFINED.read_text().count(entry) == 1
    path.write_text(original)
    settings = edited()

    assert refine(settings, "INVx1", "tt") == 2
    assert capsys.readouterr().err == f"irva: {path}: {NAND3}.ss.slews_ps[3] must be a number, not true\n"
    assert searched == []
    assert path.read_text() == original


@pytest.mark.parametrize("corner, indices, message", [
    ("tt", {"slews_ps": [40.0, 10.0], "loads_ff": [1.0, 2.0], "sigma_slews_ps": [1.0, 2.0],
            "sigma_loads_ff": [1.0, 2.0]}, f"{INV}.tt.slews_ps[1] must be greater than 40, not 10"),
    ("ss", {"slews_ps": [1.0, 2.0], "loads_ff": [1.0, 2.0], "sigma_slews_ps": [1.0, 2.0]},
     f"{INV}.ss.sigma_slews_ps belongs to the sigma corner tt"),
    ("tt", {"slews_ps": [1.0, 2.0], "loads_ff": [1.0, 2.0]}, f"{INV}.tt.sigma_slews_ps is missing"),
])
def test_written_entry_is_checked(edited, tmp_path, corner, indices, message):
    path = tmp_path / "refined.toml"
    shutil.copy(REFINED, path)
    settings = edited()
    with pytest.raises(ConfigError) as error:
        refined.write(settings, INV, corner, indices, cli.REFINED_HEAD)
    assert str(error.value).startswith(f"{path}: {message}")
    assert path.read_text() == REFINED.read_text()


def test_written_values_read_back(edited, tmp_path):
    path = tmp_path / "refined.toml"
    shutil.copy(REFINED, path)
    settings = edited()
    slews = [10.0, 25.0, 32.5, 40.0, 100.0 / 3, 160.0]
    slews.sort()
    refined.write(settings, INV, "ff", {"slews_ps": slews, "loads_ff": [1.44, 2.52, 3.06, 23.04]},
                  cli.REFINED_HEAD)
    assert refined.entry(settings, INV, "ff") == {"slews_ps": slews, "loads_ff": [1.44, 2.52, 3.06, 23.04]}
    assert refined.entry(settings, NAND3, "ff") == refined.entry(config.load(CONFIG), NAND3, "ff")


# CHECK POINT ON THE SIGMA AXES

@pytest.mark.parametrize("name, axis, value", [
    ("sigma_slews_ps", [10.0, 40.0, 100.0], 160),
    ("sigma_slews_ps", [10.0, 40.0, 159.999], 160),
    ("sigma_loads_ff", [1.45, 5.76, 23.04], 1.44),
])
def test_check_point_off_the_sigma_axes_stops_characterise(edited, tmp_path, monkeypatch, capsys, name, axis,
                                                           value):
    data = tomllib.loads(REFINED.read_text())
    data[INV]["tt"][name] = axis
    path = tmp_path / "refined.toml"
    path.write_text(refined.text(data, cli.REFINED_HEAD))
    settings = edited()
    monkeypatch.setattr(characterise, "Bench", NoBench)
    out = tmp_path / "char"
    assert cli.main(["--config", settings.source, "characterise", "INVx1", "--flavour", "R", "--corner", "tt",
                     "--run", "test", "--out", str(out), "--jobs", "1"]) == 2
    assert capsys.readouterr().err == (f"irva: {path}: the check point {value:g} of {settings.source} is not on "
                                       f"{INV}.tt.{name} {axis}\n")
    assert not out.exists()


def test_check_point_on_the_sigma_axes_passes(settings):
    for cell in settings.texts("cells"):
        for corner in settings.corners():
            validation.check_point_on_grid(settings, kit.cell_name(cell, "R"), corner["name"])
