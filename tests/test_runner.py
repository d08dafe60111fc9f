from types import SimpleNamespace
import dataclasses
import hashlib
import json
import math
import os
import re
from pathlib import Path

import pytest

from irva import decks, ngspice, runner
from irva.bench import Bench
from irva.config import ConfigError
from irva.runner import SimulationError

from conftest import CASES

SLEW = 40.0
LOAD = 5.76
IGNORED = ("version", "coremod", "capmod", "nseg")
KIT_WARNINGS = [f"model {model}: unrecognized parameter ({name}) - ignored"
                for model in ("nmos_rvt", "pmos_rvt") for name in IGNORED]


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def nominal(inverter):
    return inverter.setup(inverter.arcs.states[0], SLEW, LOAD)


def job(label, setup, hold, doublings=0, ignored=IGNORED):
    return runner.Job(label, setup, hold, doublings, 0, ignored)


def key_of(setup, hold, edge="rise"):
    return runner.digest(decks.transient(setup, hold, edge))


def cached(setup, hold):
    """Both decks of the measurement are in the cache."""
    return all(runner.cache_path(key_of(setup, hold, edge)).exists() for edge in decks.EDGES)


def none_cached(setup, hold):
    return not any(runner.cache_path(key_of(setup, hold, edge)).exists() for edge in decks.EDGES)


def leftovers(folder):
    return sorted(path.name for path in (folder / "build" / "cache").rglob("*.tmp"))


def test_configured_ignore_list(settings, inverter):
    assert tuple(settings.texts("ngspice.ignored_model_parameters")) == IGNORED
    assert inverter.job(inverter.setup(inverter.arcs.states[0], SLEW, LOAD), 400.0).ignored == IGNORED


def test_missing_ignore_list_is_named(edited):
    settings = edited((r"^ignored_model_parameters = .*$", ""))
    with pytest.raises(ConfigError, match="missing key 'ngspice.ignored_model_parameters'"):
        Bench(settings, "INVx1", "R", "tt")


# NGSPICE ERRORS

def garbled_model(setup, folder):
    path = folder / "garbled.pm"
    path.write_text(Path(setup.model).read_text() + "\nthis line is no spice\n")
    return dataclasses.replace(setup, model=str(path))


def unknown_model(setup, folder):
    text = setup.cell.instrumented_text.replace("nmos_rvt", "nmos_nosuch")
    return dataclasses.replace(setup, cell=dataclasses.replace(setup.cell, instrumented_text=text))


@pytest.mark.parametrize("spoil", [garbled_model, unknown_model])
def test_ngspice_error_is_named_and_not_cached(folder, nominal, spoil):
    setup = spoil(nominal, folder)
    with pytest.raises(SimulationError, match="^broken deck: ngspice error"):
        runner.run([job("broken deck", setup, 400.0)], 1)
    assert none_cached(setup, 400.0)


def typo_model(setup, folder):
    """A copy of the model file with u0 of nmos_rvt written uo."""
    lines = Path(setup.model).read_text().splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".model nmos_rvt "))
    end = next(index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".model"))
    card = "".join(lines[start:end])
    assert len(re.findall(r"\bu0(\s*=)", card)) == 1
    path = folder / "typo.pm"
    path.write_text("".join(lines[:start]) + re.sub(r"\bu0(\s*=)", r"uo\1", card) + "".join(lines[end:]))
    return dataclasses.replace(setup, model=str(path)), start + 1


def test_unrecognized_model_parameter_fails(folder, nominal):
    setup, card_line = typo_model(nominal, folder)
    kept = Path("build") / "runs" / "failed" / key_of(setup, 400.0) / "deck.sp"
    with pytest.raises(SimulationError) as error:
        runner.run([job("typo deck", setup, 400.0)], 1)
    assert str(error.value) == (
        f"typo deck: ngspice error in the operating point deck {kept}: {folder / 'typo.pm'} line {card_line}: "
        "model nmos_rvt: "
        "unrecognized parameter (uo) - ignored, and uo is not in ngspice.ignored_model_parameters")
    assert kept.is_file()
    assert none_cached(setup, 400.0)


def test_unrecognized_model_parameter_on_the_list_is_a_warning(folder, nominal):
    setup, _ = typo_model(nominal, folder)
    outcome, = runner.run([job("typo deck", setup, 400.0, ignored=IGNORED + ("uo",))], 1)
    one_deck = KIT_WARNINGS[:4] + ["model nmos_rvt: unrecognized parameter (uo) - ignored"] + KIT_WARNINGS[4:]
    assert outcome.warnings == one_deck + one_deck


def test_unknown_instance_parameter_names_the_deck_line(folder, nominal):
    text = nominal.cell.instrumented_text.replace("nfin=", "foo=2 nfin=", 1)
    setup = dataclasses.replace(nominal, cell=dataclasses.replace(nominal.cell, instrumented_text=text))
    deck = decks.transient(setup, 400.0, "rise")
    line = next(number for number, card in enumerate(deck.splitlines(), 1) if " foo=2 " in card)
    kept = Path("build") / "runs" / "failed" / runner.digest(deck) / "deck.sp"
    with pytest.raises(SimulationError) as error:
        runner.run([job("foo deck", setup, 400.0)], 1)
    assert str(error.value) == (f"foo deck: ngspice error in the operating point deck {kept}: {kept} line {line}: "
                                "unknown parameter (foo)")


# MEASURE FAILURES

@pytest.mark.parametrize("change, hold", [({}, 10.0), ({"output": "Z"}, 400.0)])
def test_failed_measure_is_named_and_not_cached(folder, nominal, change, hold):
    setup = dataclasses.replace(nominal, **change)
    with pytest.raises(SimulationError, match="^short deck: measure failed after 0 window doublings"):
        runner.run([job("short deck", setup, hold)], 1)
    assert none_cached(setup, hold)


def test_window_doubles(folder, nominal):
    outcome, = runner.run([job("doubling deck", nominal, 50.0, doublings=2)], 1)
    assert outcome.hold_ps == 100.0
    assert none_cached(nominal, 50.0)
    assert cached(nominal, 100.0)


# CACHE

def test_success_is_cached(folder, nominal):
    first, = runner.run([job("cached deck", nominal, 400.0)], 1)
    second, = runner.run([job("cached deck", nominal, 400.0)], 1)
    assert not first.cached and second.cached
    assert (first.cached_decks, second.cached_decks) == (0, 2)
    assert second.values == first.values
    assert second.digests == first.digests == tuple(key_of(nominal, 400.0, edge) for edge in decks.EDGES)
    assert first.warnings == second.warnings == KIT_WARNINGS + KIT_WARNINGS
    assert first.bad_entries == second.bad_entries == 0
    assert first.fresh_seconds > 0 and second.fresh_seconds == 0
    assert all(runner.cache_path(key).is_file() for key in first.digests)
    assert leftovers(folder) == []


def test_one_deck_cached_runs_only_the_other(folder, nominal):
    first, = runner.run([job("half deck", nominal, 400.0)], 1)
    runner.cache_path(first.digests[1]).unlink()
    again, = runner.run([job("half deck", nominal, 400.0)], 1)
    assert not again.cached and again.cached_decks == 1 and again.values == first.values


def test_each_edge_has_its_own_deck(nominal):
    rise, fall = (decks.transient(nominal, 400.0, edge) for edge in decks.EDGES)
    assert "vin A 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})" in rise
    assert "vin A 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp} 0)" in fall
    assert ".measure tran delay_fall " in rise and ".measure tran delay_rise " not in rise
    assert ".measure tran delay_rise " in fall and ".measure tran delay_fall " not in fall
    with pytest.raises(ValueError, match="no input edge 'both'"):
        decks.transient(nominal, 400.0, "both")


def test_decks_that_read_back_different_shifts_fail():
    with pytest.raises(SimulationError, match="read back shift_mm0 as 0.01 and 0.02"):
        runner.merge("drawn deck", [{"delay_fall": 1e-11, "shift_mm0": 0.01}, {"delay_rise": 1e-11, "shift_mm0": 0.02}])
    assert runner.merge("drawn deck", [{"delay_fall": 1e-11, "shift_mm0": 0.01},
                                       {"delay_rise": 2e-11, "shift_mm0": 0.01}]) == {
        "delay_fall": 1e-11, "delay_rise": 2e-11, "shift_mm0": 0.01}


def test_cached_step_starts_no_pool(folder, nominal, monkeypatch):
    setups = [nominal, dataclasses.replace(nominal, load_ff=2 * LOAD)]
    first = runner.run([job(f"deck {index}", setup, 400.0) for index, setup in enumerate(setups)], 2)

    def no_pool(method):
        raise AssertionError("a pool was started for decks in the cache")
    monkeypatch.setattr(runner.multiprocessing, "get_context", no_pool)
    second = runner.run([job(f"deck {index}", setup, 400.0) for index, setup in enumerate(setups)], 2)
    assert [outcome.cached for outcome in second] == [True, True]
    assert [outcome.values for outcome in second] == [outcome.values for outcome in first]


def test_cached_and_new_decks_keep_order(folder, nominal):
    setups = [nominal, dataclasses.replace(nominal, load_ff=2 * LOAD)]
    runner.run([job("deck 1", setups[1], 400.0)], 1)
    outcomes = runner.run([job(f"deck {index}", setup, 400.0) for index, setup in enumerate(setups)], 2)
    assert [(outcome.label, outcome.cached) for outcome in outcomes] == [("deck 0", False), ("deck 1", True)]


def test_default_workers_follow_the_cores_allowed():
    allowed = os.sched_getaffinity(0)
    try:
        os.sched_setaffinity(0, {min(allowed)})
        assert runner.default_workers() == 1
    finally:
        os.sched_setaffinity(0, allowed)
    assert runner.default_workers() == len(allowed)


def test_two_workers_keep_order(folder, nominal):
    setups = [nominal, dataclasses.replace(nominal, load_ff=2 * LOAD)]
    outcomes = runner.run([job(f"deck {index}", setup, 400.0) for index, setup in enumerate(setups)], 2)
    assert [outcome.label for outcome in outcomes] == ["deck 0", "deck 1"]
    assert outcomes[1].values["delay_fall"] > outcomes[0].values["delay_fall"]


def test_entry_holds_both_digests(folder, nominal):
    outcome = runner.run_job(job("cached deck", nominal, 400.0))
    for edge, key in zip(decks.EDGES, outcome.digests):
        path = runner.cache_path(key)
        entry = json.loads(path.read_text())
        assert set(entry) == {"deck_sha256", "entry_sha256", "label", "seconds", "values", "warnings"}
        assert entry["deck_sha256"] == key == path.stem
        assert entry["label"] == f"cached deck, input {edge}"
        body = {name: value for name, value in entry.items() if name != "entry_sha256"}
        assert entry["entry_sha256"] == hashlib.sha256(
            json.dumps(body, sort_keys=True, separators=(",", ":")).encode()).hexdigest()
        assert set(entry["values"]) == set(runner.expected_measures(nominal, edge))
        assert entry["values"] == {name: outcome.values[name] for name in entry["values"]}
        assert entry["warnings"] == KIT_WARNINGS


def test_cache_write_is_atomic(folder, monkeypatch):
    key = runner.digest("any deck")
    old = runner.cache_entry(key, "any", {"delay_rise": 1.25e-11}, [], 0.5)
    runner.cache_write(key, old)

    def interrupted(source, target):
        raise OSError("interrupted between the write and the rename")

    with monkeypatch.context() as patch, pytest.raises(OSError, match="interrupted"):
        patch.setattr(os, "replace", interrupted)
        runner.cache_write(key, runner.cache_entry(key, "any", {"delay_rise": 2.5e-11}, [], 0.5))
    assert runner.cache_read(key, ["delay_rise"], ()) == old
    assert leftovers(folder) == []


# CACHE ENTRIES CHECKED

def reseal(entry):
    body = {name: value for name, value in entry.items() if name != "entry_sha256"}
    return {**body, "entry_sha256": hashlib.sha256(
        json.dumps(body, sort_keys=True, separators=(",", ":")).encode()).hexdigest()}


def edit(change, seal=True):
    def spoil(text):
        entry = json.loads(text)
        change(entry)
        return json.dumps(reseal(entry) if seal else entry)
    return spoil


def raised(entry):
    entry["values"]["delay_fall"] *= 1.03


def set_value(name, value):
    def change(entry):
        entry["values"][name] = value
    return change


SPOILED = {
    "raised 3 % with its old hash": (edit(raised, seal=False), "entry digest does not match its contents"),
    "truncated": (lambda text: text[:len(text) // 2], "not valid JSON"),
    "empty object": (lambda text: "{}", "keys differ (missing deck_sha256, entry_sha256, label, seconds, "
                                        "values, warnings, extra none)"),
    "not an object": (lambda text: "[]", "not a JSON object"),
    "extra key": (edit(lambda entry: entry.update(note="x")), "keys differ (missing none, extra note)"),
    "wrong deck digest": (edit(lambda entry: entry.update(deck_sha256=runner.digest("another deck"))),
                          "is not the file's key"),
    "NaN value": (edit(set_value("delay_fall", math.nan)), "value delay_fall is nan, not a finite number"),
    "infinite value": (edit(set_value("delay_rise", math.inf)), "value delay_rise is inf, not a finite number"),
    "text value": (edit(set_value("delay_fall", "3.4e-11")), "value delay_fall is '3.4e-11'"),
    "boolean value": (edit(set_value("final_rise", True)), "value final_rise is True"),
    "missing measure": (edit(lambda entry: entry["values"].pop("charge_fall")),
                        "measures differ from the deck's (missing charge_fall, extra none)"),
    "extra measure": (edit(set_value("delay_other", 1e-11)),
                      "measures differ from the deck's (missing none, extra delay_other)"),
    "negative seconds": (edit(lambda entry: entry.update(seconds=-1.0)), "seconds is -1.0"),
    "warnings not a list": (edit(lambda entry: entry.update(warnings="none")), "warnings are not a list"),
    "parameter no longer ignored": (
        edit(lambda entry: entry["warnings"].append("model nmos_rvt: unrecognized parameter (uo) - ignored")),
        "ngspice ignored model parameter uo, which is no longer allowed"),
}


# INVx1's output rises on a falling input, so these measures live in the deck of the falling input
IN_FALL_DECK = {"infinite value", "boolean value", "missing measure"}


@pytest.mark.parametrize("name", SPOILED)
def test_bad_entry_is_named_and_run_again(folder, nominal, capsys, name):
    spoil, reason = SPOILED[name]
    first = runner.run_job(job("checked deck", nominal, 400.0))
    path = runner.cache_path(first.digests[decks.EDGES.index("fall" if name in IN_FALL_DECK else "rise")])
    good = path.read_text()
    path.write_text(spoil(good))
    capsys.readouterr()

    again = runner.run_job(job("checked deck", nominal, 400.0))
    message = capsys.readouterr().err
    assert f"checked deck: bad cache entry {path}: " in message and reason in message
    assert not again.cached and again.bad_entries == 1 and again.cached_decks == 1
    assert again.values == first.values and again.warnings == first.warnings
    stored = json.loads(path.read_text())["values"]
    assert stored == {name: first.values[name] for name in stored}

    last = runner.run_job(job("checked deck", nominal, 400.0))
    assert last.cached and last.bad_entries == 0 and last.values == first.values


def test_bench_counts_warnings_and_bad_entries(folder, settings, capfd):
    bench = Bench(settings, "INVx1", "R", "tt")
    setup = bench.setup(bench.arcs.states[0], SLEW, LOAD)
    bench.run([setup], [400.0], 1, "INVx1 tt nominal")
    path = runner.cache_path(key_of(setup, 400.0))
    path.write_text(edit(raised, seal=False)(path.read_text()))
    capfd.readouterr()
    bench.run([setup], [400.0], 1, "INVx1 tt nominal")
    assert f"bad cache entry {path}: entry digest does not match its contents" in capfd.readouterr().err
    bench.run([setup], [400.0], 1, "INVx1 tt nominal")

    step = bench.stats["nominal"]
    assert (step["decks"], step["cached"], step["bad_cache_entries"]) == (6, 3, 1)
    assert step["warnings"] == 6 * len(KIT_WARNINGS)
    assert step["warning_texts"] == {text: 6 for text in KIT_WARNINGS}


# OUTPUT PARSING

LOG = """\
Error: measure  transition_rise  trig(TARG) : out of interval
 .measure tran transition_rise trig v(y) val= 7.0e-02 rise=1 targ v(y) val= 6.3e-01 rise=1 failed!

delay_fall          =  3.431386e-11 targ=  7.931386e-11 trig=  4.500000e-11
settle_fall         =   1.22810e-10
charge_rise         =   -4.21269e-16 from=  2.00000e-11 to=  1.10000e-10
"""
# the measures that the logs of tests/cases hold, which came from a deck of both edges
MEASURES = [f"{name}_{edge}" for edge in ("fall", "rise") for name in ("delay", "transition", "settle", "final")] \
    + ["charge_rise", "charge_fall"]


def case(name):
    return (CASES / name).read_text()


def test_read_log_values():
    expected = ["delay_fall", "settle_fall", "charge_rise", "transition_rise"]
    log = ngspice.read_log(LOG, expected, IGNORED)
    assert log.values == {"delay_fall": 3.431386e-11, "settle_fall": 1.22810e-10, "charge_rise": -4.21269e-16}
    assert log.missing == ["transition_rise"] and log.problems == [] and log.warnings == []


def test_read_log_complete():
    log = ngspice.read_log(LOG.split("\n\n")[1], ["delay_fall", "settle_fall"], IGNORED)
    assert log.values == {"delay_fall": 3.431386e-11, "settle_fall": 1.22810e-10}
    assert log.missing == []


def test_read_log_reports_missing():
    log = ngspice.read_log(LOG, ["delay_fall", "transition_rise", "final_rise"], IGNORED)
    assert log.missing == ["transition_rise", "final_rise"]


def test_failed_measure_outside_the_deck_fails():
    log = ngspice.read_log(LOG, ["delay_fall", "settle_fall", "charge_rise"], IGNORED)
    assert [problem.text for problem in log.problems] == [LOG.splitlines()[0], LOG.splitlines()[1].strip()]


def test_read_log_reports_errors():
    text = LOG + "Error on line 74 or its substitute:\nrun simulation(s) aborted\n"
    log = ngspice.read_log(text, ["delay_fall", "transition_rise"], IGNORED)
    assert [problem.text for problem in log.problems] == ["Error on line 74 or its substitute:",
                                                          "run simulation(s) aborted"]
    assert not log.timestep


def test_clean_log():
    log = ngspice.read_log(case("ngspice_clean.log"), MEASURES, IGNORED)
    assert log.problems == [] and log.missing == []
    assert log.values["delay_fall"] == 1.005997e-11 and len(log.values) == 10
    assert log.warnings == KIT_WARNINGS


@pytest.mark.parametrize("left_out", IGNORED)
def test_each_ignored_parameter_must_be_listed(left_out):
    log = ngspice.read_log(case("ngspice_clean.log"), MEASURES, [name for name in IGNORED if name != left_out])
    assert [(problem.text, problem.line) for problem in log.problems] == [
        (f"model {model}: unrecognized parameter ({left_out}) - ignored, and {left_out} is not in "
         "ngspice.ignored_model_parameters", line) for model, line in (("nmos_rvt", 99), ("pmos_rvt", 355))]


def test_typo_log_fails():
    log = ngspice.read_log(case("ngspice_uo.log"), MEASURES, IGNORED)
    assert log.problems == [ngspice.Problem("model nmos_rvt: unrecognized parameter (uo) - ignored, and uo is not "
                                            "in ngspice.ignored_model_parameters", 99, True)]
    assert log.warnings == KIT_WARNINGS and len(log.values) == 10


def test_other_warning_is_counted():
    log = ngspice.read_log(case("ngspice_other_warning.log"), MEASURES, IGNORED)
    assert log.problems == [] and log.missing == []
    assert log.warnings == ["Warning: Value of resistor rshort is too small, set to 1.000000e-12"] + KIT_WARNINGS


def test_unknown_warning_lines_are_counted():
    text = case("ngspice_clean.log").replace(
        "unrecognized parameter (capmod) - ignored\n",
        "unrecognized parameter (capmod) - ignored\nparameter binning is off\n", 1)
    text += "\nWarning: a message that this reader does not know\n"
    log = ngspice.read_log(text, MEASURES, IGNORED)
    assert log.problems == []
    assert log.warnings == KIT_WARNINGS[:3] + ["model nmos_rvt: parameter binning is off"] + KIT_WARNINGS[3:] \
        + ["Warning: a message that this reader does not know"]


@pytest.mark.parametrize("line", ["Error: a message that this reader does not know",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
                                  "Fatal error: this: transmission line z0 must be given"])
def test_unknown_error_line_fails(line):
    log = ngspice.read_log(case("ngspice_clean.log") + line + "\n", MEASURES, IGNORED)
    assert [problem.text for problem in log.problems] == [line]
    assert log.timestep == ("Timestep" in line)


def test_bad_option_log_fails():
    log = ngspice.read_log(case("ngspice_bad_option.log"), MEASURES, IGNORED)
    assert [problem.text for problem in log.problems] == ["Error: bad type given for option reltol --"]
    assert len(log.values) == 10


@pytest.mark.parametrize("value", ["nan", "-inf", "3.4x"])
def test_measure_that_does_not_parse_fails(value):
    text = case("ngspice_clean.log").replace("1.005997e-11", value, 1)
    log = ngspice.read_log(text, MEASURES, IGNORED)
    assert [problem.text for problem in log.problems] == [f"measure delay_fall reads '{value}'"]
    assert "delay_fall" in log.missing


def test_measure_printed_twice_fails():
    text = case("ngspice_clean.log") + "delay_fall          =  1.105997e-11\n"
    log = ngspice.read_log(text, MEASURES, IGNORED)
    assert [problem.text for problem in log.problems] == [
        "measure delay_fall printed twice, 1.005997e-11 and 1.105997e-11"]


# WHERE A PROBLEM IS

DECK = """\
* a deck
.include model.pm
xdut a y cell
vin a 0 pwl(0 0 1n 0.7)
"""
MODEL = """\
* models
.model nmos_rvt bsimcmg_va type=1
+ u0 = 0.02
.model pmos_rvt bsimcmg_va type=-1
+ uo = 0.02
"""


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "model.pm").write_text(MODEL)
    (tmp_path / "deck.sp").write_text(DECK)
    return tmp_path / "deck.sp"


def test_instance_problem_names_the_deck_line(deck):
    log = ngspice.read_log(case("ngspice_unknown_instance_parameter.log").replace("line 77", "line 3"),
                           MEASURES, IGNORED)
    assert ngspice.describe(log.problems, deck) == f"{deck} line 3: unknown parameter (foo)"


def test_undefined_parameter_names_the_deck_line(deck):
    log = ngspice.read_log(case("ngspice_undefined_parameter.log").replace("no. 77", "no. 3"), MEASURES, IGNORED)
    assert ngspice.describe(log.problems, deck) == f"{deck} line 3: Undefined parameter [three]"


def test_model_problem_names_the_model_line(deck):
    log = ngspice.read_log(case("ngspice_uo.log").replace("on line 99", "on line 2"), MEASURES, IGNORED)
    assert ngspice.describe(log.problems, deck) == (
        f"{deck.parent / 'model.pm'} line 2: model nmos_rvt: unrecognized parameter (uo) - ignored, "
        "and uo is not in ngspice.ignored_model_parameters")


@pytest.mark.parametrize("quoted, where", [("uo", "model.pm"), ("pwl", "deck.sp"), ("zz", None)])
def test_line_in_both_files_goes_by_the_quoted_name(deck, quoted, where):
    problem = ngspice.Problem(f"unknown parameter ({quoted})", 4)
    expected = f"{deck.parent / where} line 4" if where else f"line 4 of {deck} or {deck.parent / 'model.pm'}"
    assert ngspice.locate(problem, deck) == expected


# TIMESTEP TROUBLE

def troubled(times, monkeypatch):
    """ngspice stand-in that gives up on its timestep `times` times, then runs for real."""
    real = runner.run_ngspice
    steps = []

    def run(text, folder, osdi, expected, ignored):
        steps.append(float(text.split("\n.tran ")[1].split("p")[0]))
        if len(steps) <= times:
            raise runner.TimestepTooSmall("doAnalyses: TRAN:  Timestep too small")
        return real(text, folder, osdi, expected, ignored)

    monkeypatch.setattr(runner, "run_ngspice", run)
    return steps


def test_step_halves_on_timestep_trouble(folder, nominal, monkeypatch):
    steps = troubled(2, monkeypatch)
    runner.run_job(runner.Job("troubled deck", nominal, 400.0, 0, 2, IGNORED))
    # the job starts again at each halving, so the deck of the falling input runs once, at the last step
    assert steps == [nominal.step_ps, nominal.step_ps / 2, nominal.step_ps / 4, nominal.step_ps / 4]


def test_timestep_trouble_past_the_halvings_fails(folder, nominal, monkeypatch):
    steps = troubled(3, monkeypatch)
    with pytest.raises(SimulationError, match="^troubled deck: .*Timestep too small after 2 step halvings"):
        runner.run_job(runner.Job("troubled deck", nominal, 400.0, 0, 2, IGNORED))
    assert len(steps) == 3


# OPERATING POINT

def off_rails(times, monkeypatch):
    """Operating point stand-in that finds a node off the rails `times` times, then checks for real; it keeps
    whether each deck asked for gmin stepping."""
    real = runner.check_operating_point
    asked = []

    def check(text, folder, setup, ignored):
        asked.append("\n.option noopiter\n" in text)
        if len(asked) <= times:
            raise runner.OperatingPointOff("operating point off the rails, xdut.n1 at -3e+17 V")
        return real(text, folder, setup, ignored)

    monkeypatch.setattr(runner, "check_operating_point", check)
    return asked


def test_operating_point_off_the_rails_runs_again_by_gmin_stepping(folder, nominal, monkeypatch):
    asked = off_rails(1, monkeypatch)
    outcome = runner.run_job(runner.Job("stepped deck", nominal, 400.0, 0, 2, IGNORED))
    assert asked == [False, True, True]
    stepped = dataclasses.replace(nominal, gmin_stepping=True)
    assert outcome.digests == tuple(runner.digest(decks.transient(stepped, 400.0, edge)) for edge in decks.EDGES)


def test_operating_point_off_the_rails_twice_fails(folder, nominal, monkeypatch):
    asked = off_rails(2, monkeypatch)
    with pytest.raises(SimulationError, match=r"^stepped deck: operating point off the rails, xdut.n1 at -3e\+17 V "
                                              r"in .*, and with gmin stepping operating point off the rails"):
        runner.run_job(runner.Job("stepped deck", nominal, 400.0, 0, 2, IGNORED))
    assert asked == [False, True]


def test_gmin_stepping_leaves_every_other_deck_as_it_was(nominal):
    text = decks.transient(nominal, 400.0, "rise")
    assert "noopiter" not in text
    stepped = decks.transient(dataclasses.replace(nominal, gmin_stepping=True), 400.0, "rise")
    assert stepped.replace("""* The direct Newton iteration settled this deck's operating point far off the rails, so gmin stepping finds it.
.option noopiter
""", "") == text


def test_operating_point_deck_is_the_transient_without_its_analysis(nominal):
    text = decks.transient(nominal, 400.0, "rise")
    deck = decks.operating_point(text)
    assert ".op" in deck.splitlines() and ".tran" not in deck and ".measure" not in deck
    kept = [line for line in text.splitlines() if not line.startswith((".tran ", ".measure "))]
    assert [line for line in deck.splitlines() if line != ".op"] == kept


def test_operating_point_deck_needs_one_transient(nominal):
    text = decks.transient(nominal, 400.0, "rise")
    with pytest.raises(ValueError, match="one .tran line, not 2"):
        decks.operating_point(text + ".tran 1p 2p\n")
    with pytest.raises(ValueError, match="one .tran line, not 0"):
        decks.operating_point(text.replace(".tran ", ".tra "))


@pytest.mark.parametrize("value, off", [(1.0499, False), (1.0501, True), (-0.3499, False), (-0.3501, True)])
def test_rail_margin_edges(value, off):
    node, found = runner.farthest_off_rails({"a": 0.35, "b": value}, 0.7)
    assert (node == "b") is off and (found == value if off else found is None)


def test_shifted_gate_is_not_judged():
    """BUFx8_R's output pmos gates at +735 mV, as the planted fin-scaling fault gives them, lie at 1.435 V."""
    assert runner.farthest_off_rails({"xdut.n_m9_g__dvt_m9": 1.435, "xdut.n_m9_g": 0.7}, 0.7) == (None, None)
    assert runner.farthest_off_rails({"xdut.n_m9_g__dvt_m9": 1.435, "xdut.n_m9_d": 1.2}, 0.7) == ("xdut.n_m9_d", 1.2)


def test_node_exactly_at_the_band_edge_is_sound():
    assert runner.farthest_off_rails({"a": 1.5, "b": -0.5}, 1.0) == (None, None)


@pytest.mark.parametrize("voltages", [{"a": 2.0, "b": -3.0}, {"b": -3.0, "a": 2.0}])
def test_farthest_node_off_the_rails_in_both_orders(voltages):
    assert runner.farthest_off_rails(voltages, 0.7) == ("b", -3.0)


def test_operating_point_log_is_read(tmp_path):
    voltages = ngspice.read_operating_point(case("ngspice_operating_point.log"), "op.log")
    assert voltages["y"] == pytest.approx(0.0, abs=1e-3) and voltages["vdd"] == 0.7
    assert len(voltages) > 20


def test_garbled_operating_point_line_is_named():
    text = case("ngspice_operating_point.log")
    lines = text.splitlines()
    number = next(index for index, line in enumerate(lines, 1) if line.strip().startswith("vdd "))
    lines[number - 1] = "\tvdd                              0.7x"
    with pytest.raises(ValueError, match=f"^op.log line {number}: 'vdd                              0.7x'"):
        ngspice.read_operating_point("\n".join(lines), "op.log")


def test_operating_point_without_nodes_fails():
    with pytest.raises(ValueError, match="^op.log: no node voltage"):
        ngspice.read_operating_point("No. of Data Rows : 1\n", "op.log")


def test_unknown_shift_parameter_is_refused(nominal):
    setup = dataclasses.replace(nominal, shifts=(("dvt_MMX", 0.1),))
    with pytest.raises(ValueError, match="no threshold parameter dvt_MMX"):
        decks.transient(setup, 400.0, "rise")
