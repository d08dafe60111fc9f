import shutil
import tomllib
from pathlib import Path

import pytest

from irva import cli, config, inputs, liberty, refined
from irva.kit import KitError

from conftest import delete_arc, divide_row, drop_content, edit_fragment, garble_content

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REFINED = ROOT / "config" / "refined.toml"
INV = "INVx1_ASAP7_75t_R"
NAND3 = "NAND3xp33_ASAP7_75t_R"

# A copy of the configuration in tmp_path names the committed refined file in full.
ABSOLUTE_REFINED = (r"^refined = .*$", f'refined = "{REFINED}"')
TT_ONLY = [(rf'^\[\[corners\]\]\nname = "{corner}"\n(?:.+\n)*\n', "") for corner in ("ss", "ff")]
SL_30 = (r"^SL = 25\.0$", "SL = 30.0")
TWO_CELLS = (r"^cells = .*$", 'cells = ["INVx1", "NAND3xp33"]')
R_ONLY = (r"^flavours = .*$", 'flavours = ["R"]')
R_26 = (r"^R = 25\.0$", "R = 26.0")


def edit_section(text, section, key, new):
    """Give `key` of one section of the refined file the value `new`, which must differ from the old one."""
    head = f"[{section}]\n"
    before, after = text.split(head)
    body, rest = (after.split("\n[", 1) + [""])[:2]
    line = next(line for line in body.splitlines() if line.startswith(f"{key} = "))
    assert tomllib.loads(line)[key] != tomllib.loads(f"{key} = {new}")[key]
    body = body.replace(line, f"{key} = {new}", 1)
    return before + head + body + ("\n[" + rest if rest else "")


def refined_copy(path, keep=lambda full_name, corner: True, extra=None):
    """The committed refined entries of R cells that `keep` passes, plus `extra`, written to `path`."""
    data = tomllib.loads(REFINED.read_text())
    data = {name: {corner: entry for corner, entry in tables.items() if keep(name, corner)}
            for name, tables in data.items() if name.endswith("_R")}
    data = {name: tables for name, tables in data.items() if tables}
    data.update(extra or {})
    path.write_text(refined.text(data, cli.REFINED_HEAD))
    return path


def tt_only(full_name, corner):
    return corner == "tt" and full_name.startswith(("INVx1_", "NAND3xp33_"))


# DIGEST

def test_digest_is_stable(edited):
    settings = edited(ABSOLUTE_REFINED)
    first = inputs.digest(settings, INV, "tt")
    assert len(first) == 64
    assert inputs.digest(settings, INV, "tt") == first
    assert inputs.digest(config.load(settings.source), INV, "tt") == first


@pytest.mark.parametrize("changes", [
    [(r"^cells = .*$", 'cells = ["INVx1", "NAND3xp33", "AOI22xp5", "XOR2xp5", "MAJIxp5", "BUFx8", "NAND2xp33", '
                       '"NOR2xp33"]')],
    [(r"^flavours = .*$", 'flavours = ["R", "L"]')],
    [(r"^seed = .*$", "# root of every draw\nseed = 20261219  # fixed")],
    [(r"^seed = 20261219\n", ""), (r"^kit = ", "seed = 20261219\nkit = ")],
    [(r"^NAND3xp33 = .*$", "NAND3xp33 = [1.44, 5.76, 30.0]")],
    [(r"^vdd = 0\.63$", "vdd = 0.65")],
    [(r"^temperature = 0$", "temperature = 5")],
    [SL_30],
    [(r'^SL = "SLVT"$', 'SL = "LVT"')],
    [(r"^pair_share_floor_pct = .*$", "pair_share_floor_pct = 70.0")],
    [(r"^path_count = .*$", "path_count = 3")],
], ids=["cells", "flavours", "comment", "key order", "other loads", "other corner vdd", "other corner temperature",
        "other sigma0", "other vt", "report setting", "path setting"])
def test_digest_ignores_other_targets(edited, changes):
    reference = edited(ABSOLUTE_REFINED)
    before = inputs.settings(reference, INV, "tt"), inputs.digest(reference, INV, "tt")
    changed = edited(ABSOLUTE_REFINED, *changes)
    assert (inputs.settings(changed, INV, "tt"), inputs.digest(changed, INV, "tt")) == before


@pytest.mark.parametrize("changes", [
    [R_26],
    [(r"^INVx1 = .*$", "INVx1 = [1.44, 5.76, 30.0]")],
    [(r"^vdd = 0\.70$", "vdd = 0.71")],
    [(r"^temperature = 25$", "temperature = 26")],
    [(r'^model = "\$PDK_ROOT/asap7/models/ngspice/7nm_TT\.pm"$',
      'model = "$PDK_ROOT/asap7/models/ngspice/./7nm_TT.pm"')],
    [(r"^slews_ps = .*$", "slews_ps = [10.0, 40.0, 200.0]")],
    [(r"^first_hold_ps = .*$", "first_hold_ps = 500.0")],
    [(r"^limit_ps = 2\.0$", "limit_ps = 1.0")],
    [(r"^rank_sigma = .*$", "rank_sigma = 5.0")],
    [(r"^seed = .*$", "seed = 1")],
    [(r"^\[variation\]$", "[variation]\nnew_setting = 1")],
    [(r"\Z", "\n[extra]\nvalue = 1\n")],
], ids=["own sigma0", "own loads", "own corner vdd", "own corner temperature", "own corner model",
        "slews", "window", "nldm", "variation", "seed", "new key", "new section"])
def test_digest_follows_own_inputs(edited, changes):
    reference = edited(ABSOLUTE_REFINED)
    settings, digest = inputs.settings(reference, INV, "tt"), inputs.digest(reference, INV, "tt")
    changed = edited(ABSOLUTE_REFINED, *changes)
    assert inputs.settings(changed, INV, "tt") != settings
    assert inputs.digest(changed, INV, "tt") != digest


def test_digest_follows_own_vt(edited):
    reference = edited(ABSOLUTE_REFINED)
    settings = inputs.settings(reference, INV, "tt")
    changed = edited(ABSOLUTE_REFINED, (r'^R = "RVT"$', 'R = "LVT"'))
    assert inputs.settings(changed, INV, "tt") != settings

    # the LVT Liberty of the kit holds no R cell, so the digest cannot be taken at all
    with pytest.raises(KitError, match=f"cell {INV} is in no kit Liberty"):
        inputs.digest(changed, INV, "tt")


def test_sigma0_stales_only_its_flavour(edited, tmp_path):
    sl_name = INV.replace("_R", "_SL")
    data = tomllib.loads(REFINED.read_text())
    refined_copy(tmp_path / "refined.toml", extra={sl_name: data[INV]})
    flavours = (r"^flavours = .*$", 'flavours = ["R", "SL"]')
    reference = edited(flavours)
    before = {name: inputs.digest(reference, name, "tt") for name in (INV, sl_name)}
    assert before[INV] != before[sl_name]

    changed = edited(flavours, SL_30)
    assert inputs.digest(changed, INV, "tt") == before[INV]
    assert inputs.digest(changed, sl_name, "tt") != before[sl_name]

    changed = edited(flavours, R_26)
    assert inputs.digest(changed, INV, "tt") != before[INV]
    assert inputs.digest(changed, sl_name, "tt") == before[sl_name]


def test_digest_ignores_refined_path(edited, tmp_path):
    before = inputs.digest(edited(ABSOLUTE_REFINED), INV, "tt")
    shutil.copy(REFINED, tmp_path / "refined.toml")
    assert inputs.digest(edited(), INV, "tt") == before


def test_digest_checks_refined_file(edited, tmp_path):
    refined_copy(tmp_path / "refined.toml", extra={"NOR2xp33_ASAP7_75t_R": {"tt": {"slews_ps": [1, 2]}}})
    with pytest.raises(config.ConfigError, match="NOR2xp33_ASAP7_75t_R is not a cell of 'cells' and 'flavours'"):
        inputs.digest(edited(), INV, "tt")


def test_digest_follows_own_refined_entry(edited, tmp_path):
    refined = tmp_path / "refined.toml"
    original = REFINED.read_text()
    refined.write_text(original)
    settings = edited()
    before = {name: inputs.digest(settings, name, "tt") for name in (INV, NAND3)}

    # another cell, and the same cell at another corner
    refined.write_text(edit_section(original, f"{NAND3}.tt", "slews_ps", "[10, 40, 120, 160]"))
    assert inputs.digest(settings, INV, "tt") == before[INV]
    assert inputs.digest(settings, NAND3, "tt") != before[NAND3]
    refined.write_text(edit_section(original, f"{INV}.ss", "loads_ff", "[1.44, 3.6, 7.2, 23.04]"))
    assert inputs.digest(settings, INV, "tt") == before[INV]

    # own entry
    refined.write_text(edit_section(original, f"{INV}.tt", "slews_ps", "[10, 40, 120, 160]"))
    assert inputs.digest(settings, INV, "tt") != before[INV]


@pytest.fixture
def package(tmp_path, monkeypatch):
    """A copy of the package standing in for it.

    The digest names each source relative to the package's parent, so a copy of the
    whole package stands in for it rather than one extra file outside the checkout.
    """
    copy = tmp_path / "checkout" / "irva"
    shutil.copytree(inputs.PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(inputs, "PACKAGE", copy)
    return copy


def test_digest_follows_method_sources(edited, package):
    settings = edited(ABSOLUTE_REFINED)
    reference = inputs.digest(settings, INV, "tt")

    source = package / "nominal.py"
    source.write_text(source.read_text() + "\n# edited\n")
    edited_source = inputs.digest(settings, INV, "tt")
    assert edited_source != reference

    deck = package / "decks" / "transient.sp.j2"
    deck.write_text(deck.read_text() + "\n")
    assert inputs.digest(settings, INV, "tt") not in (reference, edited_source)


@pytest.mark.parametrize("name, importer", [("method.py", "from . import method"),
                                            ("extra/method.py", "from .extra import method"),
                                            ("extra/__init__.py", "from .extra import LIMIT")])
def test_digest_follows_a_new_module_once_imported(edited, package, name, importer):
    settings = edited(ABSOLUTE_REFINED)
    reference = inputs.digest(settings, INV, "tt")

    extra = package / name
    extra.parent.mkdir(exist_ok=True)
    extra.write_text("LIMIT = 1\n")
    assert inputs.digest(settings, INV, "tt") == reference

    # found through the imports of the modules that write a fragment, never named here
    nominal = package / "nominal.py"
    nominal.write_text(importer + "\n" + nominal.read_text())
    imported = inputs.digest(settings, INV, "tt")
    assert imported != reference
    extra.write_text("LIMIT = 2\n")
    assert inputs.digest(settings, INV, "tt") not in (reference, imported)


@pytest.mark.parametrize("name", ["paths.py", "reports.py", "cli.py", "decks/path.sp.j2"])
def test_digest_ignores_sources_that_shape_no_table(edited, package, name):
    settings = edited(ABSOLUTE_REFINED)
    reference = inputs.digest(settings, INV, "tt")
    source = package / name
    source.write_text(source.read_text() + "\n")
    assert inputs.digest(settings, INV, "tt") == reference


def test_digest_follows_a_template_once_named(edited, package):
    settings = edited(ABSOLUTE_REFINED)
    reference = inputs.digest(settings, INV, "tt")
    (package / "decks" / "extra.sp.j2").write_text("* extra\n")
    assert inputs.digest(settings, INV, "tt") == reference
    runner = package / "runner.py"
    runner.write_text(runner.read_text() + '\nEXTRA = "extra.sp.j2"\n')
    assert inputs.digest(settings, INV, "tt") != reference


def test_method_files_of_the_package():
    names = {path.relative_to(inputs.PACKAGE).as_posix() for path in inputs.method_files()}
    assert {"nominal.py", "liberty.py", "decks/__init__.py", "decks/transient.sp.j2", "runner.py"} <= names
    assert names.isdisjoint({"paths.py", "reports.py", "cli.py", "histograms.py", "decks/path.sp.j2", "inputs.py"})


def test_an_import_of_a_missing_module_fails(package):
    nominal = package / "nominal.py"
    nominal.write_text("from .nosuch import LIMIT\n" + nominal.read_text())
    with pytest.raises(ValueError, match="no module nosuch"):
        inputs.method_files()


def test_digest_differs_by_corner_and_cell(edited):
    settings = edited(ABSOLUTE_REFINED)
    digests = {inputs.digest(settings, cell, corner) for cell in (INV, NAND3) for corner in ("tt", "ss", "ff")}
    assert len(digests) == 6


# STALENESS

def write_current(settings, folder):
    """Fragments at tt from the hand-written records, carrying the digest of these settings."""
    for cell in (INV, NAND3):
        record = liberty.load_record(CASES / f"{cell}_tt.json")
        record["inputs"] = inputs.digest(settings, cell, "tt")
        liberty.write_fragment(settings, record, folder / "tt" / f"{cell}.lib")


@pytest.fixture
def committed(edited, tmp_path):
    """Current fragments of both cells, a tt-only configuration with its refined file and an empty pending list."""
    refined_copy(tmp_path / "refined.toml", tt_only)
    settings = edited(*TT_ONLY, TWO_CELLS, R_ONLY)
    folder = tmp_path / "committed"
    write_current(settings, folder)
    pending = tmp_path / "pending"
    pending.write_text("# nothing open\n")
    return settings, folder, pending


def stale(settings, folder, pending):
    return cli.main(["--config", settings.source, "stale", "--committed", str(folder), "--pending", str(pending)])


def test_stale_passes_current_fragments(committed, capsys):
    settings, folder, pending = committed
    assert [corner["name"] for corner in settings.corners()] == ["tt"]
    assert stale(*committed) == 0
    output = capsys.readouterr()
    assert str(folder / "tt" / f"{INV}.lib") in output.out
    assert output.err == ""


@pytest.mark.parametrize("edit, message", [
    (delete_arc, ":7: content digest mismatch"),
    (divide_row, ":7: content digest mismatch"),
    (drop_content, ": fragment carries no content digest"),
    (garble_content, ":7: garbled content digest"),
])
def test_stale_fails_an_edited_fragment(committed, capsys, edit, message):
    settings, folder, pending = committed
    path = edit_fragment(folder / "tt" / f"{NAND3}.lib", edit)
    assert stale(*committed) != 0
    output = capsys.readouterr()
    assert f"irva: {path}{message}" in output.err
    assert INV not in output.err and f"current   {folder / 'tt' / INV}.lib" in output.out


def test_stale_after_configuration_change(committed, edited, capsys):
    settings, folder, pending = committed
    changed = edited(*TT_ONLY, SL_30, R_ONLY, (r"^cells = .*$", 'cells = ["INVx1", "NAND3xp33", "NOR2xp33"]'))
    assert changed.source == settings.source
    pending.write_text("irva:liberty:NOR2xp33_ASAP7_75t_R/tt/present  not characterised yet\n")
    assert stale(*committed) == 0
    capsys.readouterr()

    edited(*TT_ONLY, R_26, TWO_CELLS, R_ONLY)
    assert stale(*committed) != 0
    error = capsys.readouterr().err
    for cell in (INV, NAND3):
        assert f"{folder / 'tt' / cell}.lib: stale" in error


def test_stale_after_refined_change(committed, tmp_path, capsys):
    settings, folder, pending = committed
    refined = tmp_path / "refined.toml"
    assert stale(*committed) == 0
    capsys.readouterr()
    refined.write_text(edit_section(refined.read_text(), f"{INV}.tt", "slews_ps", "[10, 40, 120, 160]"))
    assert stale(*committed) != 0
    error = capsys.readouterr().err
    assert f"{folder / 'tt' / INV}.lib: stale" in error
    assert NAND3 not in error


def test_missing_fragment_needs_pending_row(committed, capsys):
    settings, folder, pending = committed
    missing = folder / "tt" / f"{NAND3}.lib"
    missing.unlink()
    assert stale(*committed) != 0
    assert f"irva:liberty:{NAND3}/tt/present is not pending" in capsys.readouterr().err

    pending.write_text(f"irva:liberty:{NAND3}/tt/present  not characterised yet at this corner\n")
    assert stale(*committed) == 0


def test_missing_corner_needs_pending_rows(committed, edited, capsys):
    settings, folder, pending = committed
    refined_copy(Path(settings.source).with_name("refined.toml"),
                 lambda full_name, corner: full_name.startswith(("INVx1_", "NAND3xp33_")))
    write_current(edited(TWO_CELLS, R_ONLY), folder)
    assert stale(*committed) != 0
    error = capsys.readouterr().err
    for cell in (INV, NAND3):
        for corner in ("ss", "ff"):
            assert f"irva:liberty:{cell}/{corner}/present is not pending" in error

    pending.write_text("".join(f"irva:liberty:{cell}/{corner}/present  not characterised yet at this corner\n"
                               for cell in (INV, NAND3) for corner in ("ss", "ff")))
    assert stale(*committed) == 0


def test_fragment_of_unconfigured_cell(committed, edited, tmp_path, capsys):
    settings, folder, pending = committed
    refined_copy(tmp_path / "refined.toml", lambda full_name, corner: full_name == INV and corner == "tt")
    edited(*TT_ONLY, R_ONLY, (r"^cells = .*$", 'cells = ["INVx1"]'))
    assert stale(*committed) != 0
    error = capsys.readouterr().err
    assert f"{folder / 'tt' / NAND3}.lib: committed fragment of a cell or corner that is not configured" in error
    assert INV not in error


def test_fragment_of_unconfigured_corner(committed, capsys):
    settings, folder, pending = committed
    extra = folder / "ss" / f"{INV}.lib"
    extra.parent.mkdir()
    shutil.copy(folder / "tt" / f"{INV}.lib", extra)
    assert stale(*committed) != 0
    assert f"{extra}: committed fragment of a cell or corner that is not configured" in capsys.readouterr().err
