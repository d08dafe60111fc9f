import dataclasses

import pytest

from irva import decks, netlist

SLEW = 40.0
LOAD = 5.76
RANK_SIGMA = 6.0


def kit_setup(bench, plain, title):
    """The zero-shift deck with the kit's own subcircuit in place of the instrumented one."""
    kit_cell = dataclasses.replace(bench.cell, instrumented_text=bench.cell.kit_text)
    return dataclasses.replace(plain, cell=kit_cell, title=title)


@pytest.fixture(scope="module")
def delays(inverter, settings, tmp_path_factory):
    """INVx1_R at tt: the kit netlist, and the instrumented one at zero and at +-6 sigma per transistor."""
    bench = inverter
    state = bench.arcs.states[0]
    sigma0 = settings.sigma0_volts("R")
    lmin = settings.number("grid.lmin_nm")

    plain = bench.setup(state, SLEW, LOAD, role="zero shift")
    setups = {"zero": plain, "kit": kit_setup(bench, plain, plain.title + ", kit netlist")}
    for transistor in bench.cell.transistors:
        sigma = netlist.sigma_volts(sigma0, lmin, transistor)
        for sign, label in ((1, "plus"), (-1, "minus")):
            shift = ((transistor.parameter, sign * RANK_SIGMA * sigma),)
            setups[(transistor.name, label)] = bench.setup(state, SLEW, LOAD, shift, role="shift")

    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(tmp_path_factory.mktemp("shift"))
        results = bench.run(list(setups.values()), [bench.first_hold] * len(setups), 2, "shift decks")
    return {key: result for key, result in zip(setups, results)}


def change(delays, transistor, label, edge):
    return delays[(transistor, label)].values[f"delay_{edge}"] - delays["zero"].values[f"delay_{edge}"]


# ZERO SHIFT

def test_kit_deck_differs(inverter, delays):
    # Under one title only the subcircuit can tell the two decks apart.
    plain = inverter.setup(inverter.arcs.states[0], SLEW, LOAD, role="zero shift")
    kit = kit_setup(inverter, plain, plain.title)
    for edge in decks.EDGES:
        assert decks.transient(kit, inverter.first_hold, edge) != decks.transient(plain, inverter.first_hold, edge)
    assert inverter.cell.kit_text != inverter.cell.instrumented_text
    assert set(delays["kit"].digests).isdisjoint(delays["zero"].digests)


@pytest.mark.parametrize("edge", decks.EDGES)
def test_zero_shift_matches_kit(delays, edge):
    kit_delay = delays["kit"].values[f"delay_{edge}"]
    assert delays["zero"].values[f"delay_{edge}"] == pytest.approx(kit_delay, rel=1e-3)


# POSITIVE SHIFT WEAKENS

def test_nmos_slows_fall(delays):
    fall = change(delays, "MM0", "plus", "fall")
    assert fall > 0
    assert abs(change(delays, "MM0", "plus", "rise")) < 0.1 * fall


def test_pmos_slows_rise(delays):
    rise = change(delays, "MM1", "plus", "rise")
    assert rise > 0
    assert abs(change(delays, "MM1", "plus", "fall")) < 0.1 * rise


# NEGATIVE SHIFT STRENGTHENS

def test_nmos_speeds_fall(delays):
    assert change(delays, "MM0", "minus", "fall") < 0


def test_pmos_speeds_rise(delays):
    assert change(delays, "MM1", "minus", "rise") < 0
