import shutil
from pathlib import Path

import pytest

from irva import cli, config, inputs, liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REFINED = ROOT / "config" / "refined.toml"
INV = "INVx1_ASAP7_75t_R"
NAND3 = "NAND3xp33_ASAP7_75t_R"

# The repository's config names refined.toml relative to the checkout, so every copy names it in full.
ABSOLUTE_REFINED = (r"^refined = .*$", f'refined = "{REFINED}"')
TT_ONLY = [(rf'^\[\[corners\]\]\nname = "{corner}"\n(?:.+\n)*\n', "") for corner in ("ss", "ff")]
SL_30 = (r"^SL = 25\.0$", "SL = 30.0")


def edit_section(text, section, old, new):
    """Replace the first `old` after a section head of the refined file."""
    head = f"[{section}]\n"
    before, after = text.split(head)
    assert old in after.split("\n[")[0]
    return before + head + after.replace(old, new, 1)


# DIGEST

def test_digest_is_stable(edited):
    settings = edited(ABSOLUTE_REFINED)
    first = inputs.digest(settings, INV, "tt")
    assert len(first) == 64
    assert inputs.digest(settings, INV, "tt") == first
    assert inputs.digest(config.load(settings.source), INV, "tt") == first


def test_digest_follows_configuration(edited):
    before = inputs.digest(edited(ABSOLUTE_REFINED), INV, "tt")
    after = inputs.digest(edited(ABSOLUTE_REFINED, SL_30), INV, "tt")
    assert after != before


def test_digest_follows_own_refined_entry(edited, tmp_path):
    refined = tmp_path / "refined.toml"
    original = REFINED.read_text()
    refined.write_text(original)
    settings = edited((r"^refined = .*$", f'refined = "{refined}"'))
    before = {name: inputs.digest(settings, name, "tt") for name in (INV, NAND3)}

    # another cell, and the same cell at another corner
    refined.write_text(edit_section(original, f"{NAND3}.tt", "slews_ps = [10, 40, 100, 160]",
                                    "slews_ps = [10, 40, 120, 160]"))
    assert inputs.digest(settings, INV, "tt") == before[INV]
    assert inputs.digest(settings, NAND3, "tt") != before[NAND3]
    refined.write_text(edit_section(original, f"{INV}.ss", "loads_ff = [1.44, 3.6, 5.76, 23.04]",
                                    "loads_ff = [1.44, 3.6, 7.2, 23.04]"))
    assert inputs.digest(settings, INV, "tt") == before[INV]

    # own entry
    refined.write_text(edit_section(original, f"{INV}.tt", "slews_ps = [10, 40, 100, 160]",
                                    "slews_ps = [10, 40, 120, 160]"))
    assert inputs.digest(settings, INV, "tt") != before[INV]


def test_digest_follows_method_sources(edited, tmp_path, monkeypatch):
    settings = edited(ABSOLUTE_REFINED)
    reference = inputs.digest(settings, INV, "tt")

    # The digest names each source relative to the package's parent, so a copy of the
    # whole package stands in for it rather than one extra file outside the checkout.
    package = tmp_path / "checkout" / "irva"
    shutil.copytree(inputs.PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(inputs, "PACKAGE", package)
    assert inputs.digest(settings, INV, "tt") == reference

    source = package / "nominal.py"
    source.write_text(source.read_text() + "\n# edited\n")
    edited_source = inputs.digest(settings, INV, "tt")
    assert edited_source != reference

    deck = package / "decks" / "transient.sp.j2"
    deck.write_text(deck.read_text() + "\n")
    assert inputs.digest(settings, INV, "tt") not in (reference, edited_source)


def test_digest_follows_extra_method_file(edited, tmp_path, monkeypatch):
    settings = edited(ABSOLUTE_REFINED)
    package = tmp_path / "checkout" / "irva"
    shutil.copytree(inputs.PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(inputs, "PACKAGE", package)
    extra = package / "method.py"
    real = inputs.method_files
    monkeypatch.setattr(inputs, "method_files", lambda: real() + [extra])

    extra.write_text("LIMIT = 1\n")
    before = inputs.digest(settings, INV, "tt")
    extra.write_text("LIMIT = 2\n")
    assert inputs.digest(settings, INV, "tt") != before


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
    """Current fragments of both cells, a tt-only configuration and an empty pending list."""
    settings = edited(ABSOLUTE_REFINED, *TT_ONLY)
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


def test_stale_after_configuration_change(committed, edited, capsys):
    settings, folder, pending = committed
    changed = edited(ABSOLUTE_REFINED, *TT_ONLY, SL_30)
    assert changed.source == settings.source
    assert stale(*committed) != 0
    error = capsys.readouterr().err
    for cell in (INV, NAND3):
        assert f"{folder / 'tt' / cell}.lib: stale" in error


def test_stale_after_refined_change(committed, edited, tmp_path, capsys):
    settings, folder, pending = committed
    refined = tmp_path / "refined.toml"
    refined.write_text(REFINED.read_text())
    changed = edited((r"^refined = .*$", f'refined = "{refined}"'), *TT_ONLY)

    write_current(changed, folder)
    assert stale(*committed) == 0
    capsys.readouterr()
    refined.write_text(edit_section(refined.read_text(), f"{INV}.tt", "slews_ps = [10, 40, 100, 160]",
                                    "slews_ps = [10, 40, 120, 160]"))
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
    write_current(edited(ABSOLUTE_REFINED), folder)
    assert stale(*committed) != 0
    error = capsys.readouterr().err
    for cell in (INV, NAND3):
        for corner in ("ss", "ff"):
            assert f"irva:liberty:{cell}/{corner}/present is not pending" in error

    pending.write_text("".join(f"irva:liberty:{cell}/{corner}/present  not characterised yet at this corner\n"
                               for cell in (INV, NAND3) for corner in ("ss", "ff")))
    assert stale(*committed) == 0


def test_fragment_of_unconfigured_cell(committed, edited, capsys):
    settings, folder, pending = committed
    write_current(edited(ABSOLUTE_REFINED, *TT_ONLY, (r"^cells = .*$", 'cells = ["INVx1"]')), folder)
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
