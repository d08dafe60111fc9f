import dataclasses
from pathlib import Path

import pytest

from irva import decks, runner
from irva.runner import SimulationError

SLEW = 40.0
LOAD = 5.76


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def nominal(inverter):
    return inverter.setup(inverter.arcs.states[0], SLEW, LOAD)


def job(label, setup, hold, doublings=0):
    return runner.Job(label, setup, hold, doublings, 0)


def cached(setup, hold):
    return runner.cache_path(runner.digest(decks.transient(setup, hold))).exists()


def leftovers(folder):
    return sorted(path.name for path in (folder / "build" / "cache").rglob("*.tmp"))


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
    assert not cached(setup, 400.0)


# MEASURE FAILURES

@pytest.mark.parametrize("change, hold", [({}, 10.0), ({"output": "Z"}, 400.0)])
def test_failed_measure_is_named_and_not_cached(folder, nominal, change, hold):
    setup = dataclasses.replace(nominal, **change)
    with pytest.raises(SimulationError, match="^short deck: measure failed after 0 window doublings"):
        runner.run([job("short deck", setup, hold)], 1)
    assert not cached(setup, hold)


def test_window_doubles(folder, nominal):
    outcome, = runner.run([job("doubling deck", nominal, 50.0, doublings=2)], 1)
    assert outcome.hold_ps == 100.0
    assert not cached(nominal, 50.0)
    assert cached(nominal, 100.0)


# CACHE

def test_success_is_cached(folder, nominal):
    first, = runner.run([job("cached deck", nominal, 400.0)], 1)
    second, = runner.run([job("cached deck", nominal, 400.0)], 1)
    assert not first.cached and second.cached
    assert second.values == first.values
    assert second.digest == first.digest
    assert runner.cache_path(first.digest).is_file()
    assert leftovers(folder) == []


def test_two_workers_keep_order(folder, nominal):
    setups = [nominal, dataclasses.replace(nominal, load_ff=2 * LOAD)]
    outcomes = runner.run([job(f"deck {index}", setup, 400.0) for index, setup in enumerate(setups)], 2)
    assert [outcome.label for outcome in outcomes] == ["deck 0", "deck 1"]
    assert outcomes[1].values["delay_fall"] > outcomes[0].values["delay_fall"]


def test_cache_write_is_atomic(folder):
    key = runner.digest("any deck")
    runner.cache_write(key, {"values": {"delay_rise": 1e-11}, "seconds": 0.0, "label": "any"})
    assert runner.cache_read(key)["values"] == {"delay_rise": 1e-11}
    assert [path.name for path in runner.cache_path(key).parent.iterdir()] == [f"{key}.json"]
    assert leftovers(folder) == []


# OUTPUT PARSING

LOG = """\
Error: measure  transition_rise  trig(TARG) : out of interval
 .measure tran transition_rise trig v(y) val= 7.0e-02 rise=1 targ v(y) val= 6.3e-01 rise=1 failed!

delay_fall          =  3.431386e-11 targ=  7.931386e-11 trig=  4.500000e-11
settle_fall         =   1.22810e-10
charge_rise         =   -4.21269e-16 from=  2.00000e-11 to=  1.10000e-10
"""


def test_parse_output_reads_values():
    expected = ["delay_fall", "settle_fall", "charge_rise", "transition_rise"]
    values, missing, errors = runner.parse_output(LOG, expected)
    assert values == {"delay_fall": 3.431386e-11, "settle_fall": 1.22810e-10, "charge_rise": -4.21269e-16}
    assert missing == ["transition_rise"] and errors == []


def test_parse_output_complete():
    values, missing, _ = runner.parse_output(LOG.split("\n\n")[1], ["delay_fall", "settle_fall"])
    assert values == {"delay_fall": 3.431386e-11, "settle_fall": 1.22810e-10}
    assert missing == []


def test_parse_output_reports_missing():
    _, missing, _ = runner.parse_output(LOG, ["delay_fall", "transition_rise", "final_rise"])
    assert missing == ["transition_rise", "final_rise"]


def test_parse_output_reports_errors():
    text = LOG + "Error on line 74 or its substitute:\nrun simulation(s) aborted\n"
    _, _, errors = runner.parse_output(text, ["delay_fall"])
    assert errors == ["Error on line 74 or its substitute:", "run simulation(s) aborted"]


# TIMESTEP TROUBLE

def troubled(times, monkeypatch):
    """ngspice stand-in that gives up on its timestep `times` times, then runs for real."""
    real = runner.run_ngspice
    steps = []

    def run(text, folder, osdi, expected):
        steps.append(float(text.split(".tran ")[1].split("p")[0]))
        if len(steps) <= times:
            raise runner.TimestepTooSmall("doAnalyses: TRAN:  Timestep too small")
        return real(text, folder, osdi, expected)

    monkeypatch.setattr(runner, "run_ngspice", run)
    return steps


def test_step_halves_on_timestep_trouble(folder, nominal, monkeypatch):
    steps = troubled(2, monkeypatch)
    runner.run_job(runner.Job("troubled deck", nominal, 400.0, 0, 2))
    assert steps == [nominal.step_ps, nominal.step_ps / 2, nominal.step_ps / 4]


def test_timestep_trouble_past_the_halvings_fails(folder, nominal, monkeypatch):
    steps = troubled(3, monkeypatch)
    with pytest.raises(SimulationError, match="^troubled deck: .*Timestep too small after 2 step halvings"):
        runner.run_job(runner.Job("troubled deck", nominal, 400.0, 0, 2))
    assert len(steps) == 3


def test_unknown_shift_parameter_is_refused(nominal):
    setup = dataclasses.replace(nominal, shifts=(("dvt_MMX", 0.1),))
    with pytest.raises(ValueError, match="no threshold parameter dvt_MMX"):
        decks.transient(setup, 400.0)
