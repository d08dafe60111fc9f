"""The per-invocation cost lines behind the run report's benchmark."""
import json

import pytest

from irva import ledger


def _stats(decks, cached, ngspice, wall):
    return {"decks": decks, "cached": cached, "ngspice_seconds": ngspice, "wall_seconds": wall,
            "warnings": 0, "warning_texts": {}, "bad_cache_entries": 0}


def test_totals_sum_every_invocation_of_the_run(tmp_path):
    where = ledger.path(tmp_path, "tt", "INVx1_ASAP7_75t_R")
    # a cold invocation on 4 workers, a cached one on 2, and one of another run
    ledger.append(where, ledger.entry("full", 4, {"grid": _stats(100, 10, 36.0, 10.0)}))
    ledger.append(where, ledger.entry("full", 2, {"grid": _stats(100, 100, 0.0, 1.0)}))
    ledger.append(where, ledger.entry("other", 8, {"grid": _stats(7, 0, 5.0, 1.0)}))
    lines = ledger.read(where, "full")
    assert [line["workers"] for line in lines] == [4, 2]
    total = ledger.totals(lines)["grid"]
    assert total["invocations"] == 2
    assert total["decks_run"] == 90 and total["cached"] == 110
    assert total["ngspice_s"] == pytest.approx(36.0)
    assert total["wall_s"] == pytest.approx(11.0)
    # 36 ngspice seconds over 10 s x 4 workers + 1 s x 2 workers
    assert total["efficiency"] == pytest.approx(36.0 / 42.0)


def test_a_run_with_no_line_fails(tmp_path):
    where = ledger.path(tmp_path, "tt", "INVx1_ASAP7_75t_R")
    ledger.append(where, ledger.entry("other", 1, {"grid": _stats(1, 0, 1.0, 1.0)}))
    with pytest.raises(ValueError, match="no invocation of run full"):
        ledger.read(where, "full")


def test_a_missing_ledger_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="steps.jsonl not found"):
        ledger.read(ledger.path(tmp_path, "tt", "INVx1_ASAP7_75t_R"), "full")


@pytest.mark.parametrize("text, message", [
    ('{"run": "full", "workers": 2, "steps": {"grid": {', "not a JSON line"),
    ('{"run": "full", "workers": 0, "steps": {"grid": {"decks": 1, "cached": 0, "ngspice_seconds": 1, '
     '"wall_seconds": 1}}}', "workers must be"),
    ('{"run": "full", "workers": 2, "steps": {"grid": {"decks": 1, "cached": 2, "ngspice_seconds": 1, '
     '"wall_seconds": 1}}}', "more cached decks"),
    ('{"run": "full", "workers": 2, "steps": {"grid": {"decks": 1, "cached": 0, "ngspice_seconds": -1, '
     '"wall_seconds": 1}}}', "ngspice_seconds must be"),
    ('{"run": "full", "workers": 2, "steps": {"grid": {"decks": 1, "cached": 0}}}', "must hold"),
    ('{"run": "full", "workers": 2}', "run, workers and steps only"),
])
def test_a_garbled_line_fails_with_its_line(tmp_path, text, message):
    where = ledger.path(tmp_path, "tt", "INVx1_ASAP7_75t_R")
    ledger.append(where, ledger.entry("full", 1, {"grid": _stats(1, 0, 1.0, 1.0)}))
    with where.open("a") as stream:
        stream.write(text + "\n")
    with pytest.raises(ValueError, match=f"{where}:2: .*{message}"):
        ledger.read(where, "full")


def test_entry_keeps_the_figures_only():
    line = ledger.entry("full", 3, {"grid": _stats(5, 1, 2.0, 1.0)})
    assert json.loads(json.dumps(line)) == {"run": "full", "workers": 3, "steps": {
        "grid": {"decks": 5, "cached": 1, "ngspice_seconds": 2.0, "wall_seconds": 1.0}}}


@pytest.mark.parametrize("text, message", [
    ('{"run": "full", "workers": true, "steps": {"grid": {"decks": 1, "cached": 0, "ngspice_seconds": 1, '
     '"wall_seconds": 1}}}', "workers must be"),
    ('{"run": "full", "workers": 2, "steps": {}}', "steps must be a table"),
    ('{"run": "full", "workers": 2, "steps": {"grid": {"decks": 1, "cached": 0, "ngspice_seconds": 1, '
     '"wall_seconds": 1, "warnings": 0}}}', "must hold"),
])
def test_a_line_with_a_wrong_field_fails(tmp_path, text, message):
    where = ledger.path(tmp_path, "tt", "INVx1_ASAP7_75t_R")
    where.parent.mkdir(parents=True)
    where.write_text(text + "\n")
    with pytest.raises(ValueError, match=f"{where}:1: .*{message}"):
        ledger.read(where, "full")


def test_a_step_with_no_wall_time_has_no_efficiency(tmp_path):
    where = ledger.path(tmp_path, "tt", "INVx1_ASAP7_75t_R")
    ledger.append(where, ledger.entry("full", 2, {"grid": _stats(4, 4, 0.0, 0.0)}))
    total = ledger.totals(ledger.read(where, "full"))["grid"]
    assert total["efficiency"] != total["efficiency"]
