import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from irva import checkpoint, montecarlo, reconstruction
from irva.montecarlo import MEASURES
from irva.nominal import SIGMA_TABLES, key

SEED = 20261219
SOURCE = "config/irva.toml"


# STREAMS

def draws(*names, seed=SEED):
    return montecarlo.stream(seed, *names).standard_normal(8)


def test_stream_repeats_for_the_same_names():
    names = ("INVx1_ASAP7_75t_R", "A=rise", "two_device", "MM0", "MM1")
    assert np.array_equal(draws(*names), draws(*names))


@pytest.mark.parametrize("changed", [
    ("INVx1_ASAP7_75t_L", "A=rise", "two_device", "MM0", "MM1"),
    ("INVx1_ASAP7_75t_R", "A=fall", "two_device", "MM0", "MM1"),
    ("INVx1_ASAP7_75t_R", "A=rise", "all_device", "MM0", "MM1"),
    ("INVx1_ASAP7_75t_R", "A=rise", "two_device", "MM0", "MM2"),
    ("INVx1_ASAP7_75t_R", "A=rise", "two_device", "MM1", "MM0"),
])
def test_stream_differs_for_other_names(changed):
    assert not np.array_equal(draws("INVx1_ASAP7_75t_R", "A=rise", "two_device", "MM0", "MM1"), draws(*changed))


def test_stream_differs_for_another_seed():
    assert not np.array_equal(draws("INVx1_ASAP7_75t_R", seed=SEED), draws("INVx1_ASAP7_75t_R", seed=SEED + 1))


class FakeBench:
    """Stands in for a Bench: each deck reads back its draws, and a delay that is their sum."""

    corner_name = "tt"

    def __init__(self, name, transistors):
        self.name = name
        self.cell = SimpleNamespace(transistors=[SimpleNamespace(name=name) for name in transistors])

    def draw(self, transistor, z):
        return transistor, z

    def setup(self, state, slew, load, shifts, role, base, draws):
        return tuple(draws)

    def hold_after(self, base):
        return 100.0

    def run(self, setups, holds, workers, what):
        out = []
        for index, drawn in enumerate(setups):
            values = {measure: 30.0 + offset + sum(z for _, z in drawn) for offset, measure in enumerate(MEASURES)}
            values |= {f"shift_{name}": 0.01 * z for name, z in drawn}
            out.append(SimpleNamespace(values=values, digests=(f"{index:064x}", f"{index + 1:064x}")))
        return out


def sample(bench, state_names, pairs, samples=4):
    states = [SimpleNamespace(name=name) for name in state_names]
    slew, load = 160.0, 1.44
    nominal, ranked = {}, {}
    for state in states:
        point = key(state, slew, load)
        nominal[point] = None
        ranked[point] = {"pairs": {("rise", "delay"): pairs[0], ("fall", "delay"): pairs[-1],
                                   ("rise", "transition"): pairs[0], ("fall", "transition"): pairs[-1]}}
    return montecarlo.sample(bench, states, slew, load, nominal, ranked, SEED, samples, 1)


def two_device_z(out, state, pair=("MM0", "MM1")):
    return next(entry["z"] for entry in out[state]["two_device"] if entry["transistors"] == list(pair))


def test_sample_reads_back_each_deck():
    out = sample(FakeBench("INVx1_ASAP7_75t_R", ["MM0", "MM1"]), ["A=rise"], [("MM1", "MM0")])
    [entry] = out["A=rise"]["two_device"]
    z = np.asarray(entry["z"])
    assert entry["transistors"] == ["MM0", "MM1"] and z.shape == (4, 2)
    assert entry["deck_volts"]["MM1"] == pytest.approx(list(0.01 * z[:, 1]), rel=1e-12)
    assert entry["values"]["delay_fall"] == pytest.approx(list(32.0 + z.sum(axis=1)), rel=1e-12)
    assert out["A=rise"]["all_device"]["transistors"] == ["MM0", "MM1"]


def test_sample_streams_by_cell_state_mode_and_pair():
    transistors = ["MM0", "MM1", "MM2"]
    pairs = [("MM0", "MM1"), ("MM0", "MM2")]
    out = sample(FakeBench("NAND2_synthetic_R", transistors), ["A=rise", "A=fall"], pairs)
    other = sample(FakeBench("NAND2_synthetic_L", transistors), ["A=rise"], pairs)
    first = two_device_z(out, "A=rise")
    assert first != two_device_z(out, "A=fall")
    assert first != two_device_z(out, "A=rise", ("MM0", "MM2"))
    assert first != two_device_z(other, "A=rise")

    # two transistors: the two-device pair and the all-device set hold the same names
    pair_only = sample(FakeBench("INVx1_ASAP7_75t_R", ["MM0", "MM1"]), ["A=rise"], [("MM0", "MM1")])
    assert two_device_z(pair_only, "A=rise") != pair_only["A=rise"]["all_device"]["z"]


def test_sample_does_not_move_a_stream():
    transistors = ["MM0", "MM1", "MM2"]
    alone = sample(FakeBench("NAND2_synthetic_R", transistors), ["A=rise"], [("MM0", "MM1")])
    behind = sample(FakeBench("NAND2_synthetic_R", transistors), ["B=fall", "A=rise"], [("MM0", "MM1")])
    ahead = sample(FakeBench("NAND2_synthetic_R", transistors), ["A=rise", "B=fall"], [("MM0", "MM1"),
                                                                                       ("MM1", "MM2")])
    for out in (behind, ahead):
        assert two_device_z(out, "A=rise") == two_device_z(alone, "A=rise")
        assert out["A=rise"]["all_device"]["z"] == alone["A=rise"]["all_device"]["z"]


# OFF-GRID PAIRS

def test_configured_offgrid_pairs_pass(settings):
    pairs = checkpoint.offgrid_sigmas(settings)
    assert len(pairs) == 8
    montecarlo.check_offgrid_sigmas(pairs, 7, 6.0, SOURCE)


@pytest.mark.parametrize("pair, message", [
    ((2.0, 1.0), r"\[0\]' = 2 lies on a grid line"),
    ((1.0, -6.0 + 1e-9), "lies on a grid line"),
    ((1.0, 6.0), "= 6 lies outside the grid's \\+-6 sigma"),
    ((-6.5, 1.0), "= -6.5 lies outside"),
    ((1.0, math.nan), "= nan lies outside"),
    ((1.0, 3.0, 5.0), r"\[0\]' must be a pair"),
    ((1.0,), "must be a pair"),
])
def test_offgrid_pair_refused(pair, message):
    with pytest.raises(ValueError, match=f"{SOURCE}: 'unseen.offgrid_sigmas.*{message}"):
        montecarlo.check_offgrid_sigmas([pair, (1.0, 3.0)], 7, 6.0, SOURCE)


def test_offgrid_pair_between_lines():
    montecarlo.check_offgrid_sigmas([(5.9, -5.9), (0.999, 1.001), (-1.0, 3.0)], 7, 6.0, SOURCE)
    with pytest.raises(ValueError, match=r"\[1\]' = 1.5 lies on a grid line"):
        montecarlo.check_offgrid_sigmas([(1.0, 2.0), (1.5, 1.0)], 9, 6.0, SOURCE)


# AREA LAW AND PAIRED SURFACE

SIGMA_OF = {"MM0": 0.0144, "MM1": 0.0102}


@pytest.mark.parametrize("worse", ["MM0", "MM1"])
def test_law_difference_by_hand(worse):
    z = [[1.5, -0.7], [0.2, 0.4], [-2.0, 1.1]]
    volts = {name: [row[column] * SIGMA_OF[name] for row in z] for column, name in enumerate(SIGMA_OF)}
    better = "MM1" if worse == "MM0" else "MM0"
    volts[worse][2] += 0.03 * SIGMA_OF[worse]
    volts[better][1] -= 0.01 * SIGMA_OF[better]
    entry = {"transistors": list(SIGMA_OF), "z": z, "deck_volts": volts}
    assert montecarlo.law_difference(entry, SIGMA_OF) == pytest.approx(0.03, rel=1e-9)


def bilinear(x, y):
    return 30.0 + 400.0 * x - 250.0 * y + 9000.0 * x * y


def test_paired_against_a_bilinear_surface():
    unit = np.linspace(-6.0, 6.0, 7)
    x, y = unit * SIGMA_OF["MM0"], unit * SIGMA_OF["MM1"]
    table = bilinear(x[:, None], y[None, :])
    corners = [table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]]
    assert len(set(corners)) == 4
    surface = reconstruction.Surface(x, y, table)

    # off the grid lines in both axes, then in the last interval of each axis
    z = [[0.7, -1.3], [5.3, -5.6], [-5.5, 4.9], [2.9, 0.3]]
    entry = {"transistors": ["MM0", "MM1"], "z": z}
    found = montecarlo.paired(entry, {"delay_rise": surface}, SIGMA_OF)
    hand = [bilinear(first * 0.0144, second * 0.0102) for first, second in z]
    assert hand[0] == pytest.approx(36.1440528, rel=1e-12)
    assert found["delay_rise"] == pytest.approx(hand, rel=1e-9)


# CHECK POINT ENTRIES

def table(base):
    return [[base + 10.0 * row + column for column in range(3)] for row in range(3)]


def sigma_record():
    sigma = {"slews_ps": [10.0, 40.0, 160.0], "loads_ff": [1.44, 5.76, 23.04]}
    states = {}
    for offset, name in enumerate(SIGMA_TABLES):
        sigma[name] = table(100.0 * offset)
        states[name] = [[f"S{row}{column}" for column in range(3)] for row in range(3)]
    group = {"related_pin": "A", "output": "Y", "when": "", "sigma": sigma}
    return {"groups": [group]}, [states]


def test_library_entries_at_the_check_point(settings):
    record, states = sigma_record()
    slew, load = checkpoint.point(settings, "INVx1_ASAP7_75t_R")
    assert (slew, load) == (160.0, 1.44)
    entries = checkpoint.library_entries(record, states, slew, load)
    assert [entry["table"] for entry in entries] == list(SIGMA_TABLES)
    for offset, entry in enumerate(entries):
        assert entry["entry"] == 100.0 * offset + 20.0  # row of 160 ps, column of 1.44 fF
        assert entry["state"] == "S20"
        assert entry["group"] == "A->Y"
    assert [entry["measure"] for entry in entries] == [f"{kind}_{edge}" for kind, edge in SIGMA_TABLES.values()]


@pytest.mark.parametrize("slew, load", [(160.0, 1.5), (100.0, 1.44)])
def test_check_point_off_the_axis(slew, load):
    record, states = sigma_record()
    with pytest.raises(ValueError, match="is not on the sigma axis"):
        checkpoint.library_entries(record, states, slew, load)


def test_index_near_the_axis():
    assert checkpoint._index([10.0, 40.0, 160.0], 160.0 * (1 + 1e-12)) == 2
    with pytest.raises(ValueError, match="check point 160.001 is not on the sigma axis"):
        checkpoint._index([10.0, 40.0, 160.0], 160.001)


# DECK AREA LAW

def kit_sigma(cell, transistor, sigma0, lmin):
    """sigma0 * sqrt(lmin * 1 fin / (L * nfin)) from the kit's CDL line of the transistor."""
    text = Path(os.environ["PDK_ROOT"], "asap7", "netlist", "asap7sc7p5t_28_R.cdl").read_text()
    block = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.MULTILINE | re.DOTALL | re.IGNORECASE).group(0)
    line = re.search(rf"^{transistor} .* l=(\d+)n nfin=(\d+)\s*$", block, re.MULTILINE).groups()
    length, nfin = float(line[0]) * 1e-9, int(line[1])
    return sigma0 * math.sqrt(lmin * 1 / (length * nfin))


def test_deck_area_law_by_hand(inverter, settings, tmp_path, monkeypatch):
    assert settings.sigma0_volts("R") == 0.025
    z = {"MM0": 1.5, "MM1": -0.7}
    state = inverter.arcs.states[0]
    setup = inverter.setup(state, 160.0, 1.44, (), "montecarlo hand", None,
                           [inverter.draw(name, value) for name, value in z.items()])
    monkeypatch.chdir(tmp_path)
    [run] = inverter.run([setup], [inverter.first_hold], 1, "hand montecarlo")
    assert not run.cached
    for name, value in z.items():
        hand = value * kit_sigma("INVx1_ASAP7_75t_R", name, 0.025, 20e-9)
        print(f"{name}: deck {run.values[f'shift_{name}']:.6e} V, hand {hand:.6e} V")
        assert run.values[f"shift_{name}"] == pytest.approx(hand, rel=1e-5)
    assert math.isclose(kit_sigma("INVx1_ASAP7_75t_R", "MM0", 0.025, 20e-9), 0.025 / math.sqrt(3), rel_tol=1e-12)


# LAW DIFFERENCE OF A CHECK POINT

def law_entry(difference):
    """Two draws of MM0 and MM1 whose deck volts leave the Python law by difference sigmas on one draw."""
    z = [[0.5, -1.0], [1.2, 0.3]]
    volts = {name: [row[column] * SIGMA_OF[name] for row in z] for column, name in enumerate(SIGMA_OF)}
    volts["MM1"][1] += difference * SIGMA_OF["MM1"]
    return {"transistors": list(SIGMA_OF), "z": z, "deck_volts": volts}


@pytest.mark.parametrize("differences", [(0.01, 0.03, 0.02), (0.03, 0.01, 0.02), (0.02, 0.01, 0.03)])
def test_check_point_law_difference_is_the_largest_of_its_modes(settings, monkeypatch, differences):
    *pairs, all_device = differences
    drawn = {"A": {"two_device": [law_entry(value) for value in pairs], "all_device": law_entry(all_device)}}
    monkeypatch.setattr(montecarlo, "sample", lambda *arguments: drawn)
    monkeypatch.setattr(montecarlo, "offgrid", lambda *arguments: [])
    bench = SimpleNamespace(name="INVx1_ASAP7_75t_R", corner_name="tt")
    state = SimpleNamespace(name="A")
    slew, load = checkpoint.point(settings, bench.name)
    here = key(state, slew, load)
    distribution = SimpleNamespace(failure_probability=lambda t_max: (0.1, None))
    results = {(here, *reversed(measure.split("_"))): SimpleNamespace(
        sigma=1.0, mean=10.0, nominal=10.0, pair=("MM0", "MM1"), decks=1, distribution=distribution)
        for measure in MEASURES}
    record = checkpoint.build(settings, bench, [state], "test", "state", {}, {here: {"pairs": {}}}, {}, results,
                              SIGMA_OF, [], [], 1)
    assert record["states"]["A"]["law_difference_sigma"] == pytest.approx(0.03, rel=1e-9)
