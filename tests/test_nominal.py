import math
from types import SimpleNamespace

import pytest

from irva import interpolation, nominal
from irva.arcs import Group, State

SLEWS = [10.0, 40.0, 160.0]
LOADS = [1.44, 5.76, 23.04]
HIGH = State("A", (("B", 1), ("C", 1)), "fall")
LOW = State("A", (("B", 1), ("C", 0)), "fall")


def group_of(*states):
    return Group("Y", "A", "negative_unate", "combinational", None, list(states))


def bench_of(group):
    return SimpleNamespace(name="NAND3xp33_ASAP7_75t_R", arcs=SimpleNamespace(groups=[group], states=group.states))


def result(**values):
    return SimpleNamespace(values=values)


def surface(slew, load):
    """Exactly bilinear, so the tables reproduce it between their points."""
    return 20.0 + 0.3 * slew + 4.0 * load + 0.01 * slew * load


def kinked(slew, load):
    return surface(slew, load) + 2.0 * max(0.0, slew - 100.0)


def synthetic(states, points, function):
    measured = {}
    for state in states:
        for slew, load in points:
            value = function(slew, load)
            measured[nominal.key(state, slew, load)] = result(
                delay_rise=value, delay_fall=0.8 * value, transition_rise=1.5 * value, transition_fall=1.2 * value)
    return measured


# SLOWEST STATE

@pytest.mark.parametrize("order", [(HIGH, LOW), (LOW, HIGH)])
def test_slowest_state_in_either_order(order):
    measured = {nominal.key(HIGH, 40.0, 5.76): result(delay_fall=31.0, transition_fall=40.0),
                nominal.key(LOW, 40.0, 5.76): result(delay_fall=24.0, transition_fall=52.0)}
    assert nominal.slowest_state(group_of(*order), measured, "delay", "fall", 40.0, 5.76) is HIGH
    assert nominal.slowest_state(group_of(*order), measured, "transition", "fall", 40.0, 5.76) is LOW


def test_slowest_state_follows_the_edge():
    measured = {nominal.key(HIGH, 40.0, 5.76): result(delay_fall=31.0, delay_rise=20.0),
                nominal.key(LOW, 40.0, 5.76): result(delay_fall=24.0, delay_rise=26.0)}
    group = group_of(HIGH, LOW)
    assert nominal.slowest_state(group, measured, "delay", "fall", 40.0, 5.76) is HIGH
    assert nominal.slowest_state(group, measured, "delay", "rise", 40.0, 5.76) is LOW


def test_slowest_state_of_no_kind_fails():
    measured = {nominal.key(HIGH, 40.0, 5.76): result(delay_fall=31.0)}
    with pytest.raises(ValueError, match="no table kind 'slew'"):
        nominal.slowest_state(group_of(HIGH), measured, "slew", "fall", 40.0, 5.76)


@pytest.mark.parametrize("order", [(HIGH, LOW), (LOW, HIGH)])
def test_each_table_takes_the_slowest_state_of_its_kind(order):
    measured = {nominal.key(HIGH, 40.0, 5.76): result(delay_fall=31.0, transition_fall=40.0),
                nominal.key(LOW, 40.0, 5.76): result(delay_fall=24.0, transition_fall=52.0)}
    group = group_of(*order)
    assert nominal.group_value(group, measured, "cell_fall", 40.0, 5.76) == (31.0, HIGH)
    assert nominal.group_value(group, measured, "fall_transition", 40.0, 5.76) == (52.0, LOW)


def test_a_default_group_whose_delays_cross_keeps_a_smooth_transition_table():
    """XOR2xp5's non_unate default group at ff (design review case 28): the two states' delays cross while
    one state's transition is always the larger, about 2.6 times the other's. Taken from the slowest-delay
    state, the transition table jumps between the two and misses its midpoints; taken as the larger
    transition, it is the smooth surface of one state and passes."""
    points = nominal.all_points(SLEWS, LOADS)
    measured = {}
    for slew, load in points:
        base = surface(slew, load)
        cross = 0.05 * (slew - 85.0)              # HIGH's delay is the larger above 85 ps only
        measured[nominal.key(HIGH, slew, load)] = result(delay_rise=base + cross, delay_fall=base + cross,
                                                         transition_rise=0.5 * base, transition_fall=0.4 * base)
        measured[nominal.key(LOW, slew, load)] = result(delay_rise=base, delay_fall=base,
                                                        transition_rise=1.3 * base, transition_fall=1.05 * base)
    group = Group("Y", "A", "non_unate", "combinational", None, [HIGH, LOW])
    rows = nominal.midpoint_check(bench_of(group), measured, SLEWS, LOADS, 5.0, 2.0)
    transition = [row for row in rows if row.table.endswith("transition")]
    assert transition and all(row.passes for row in transition)


# MIDPOINT CHECK

def test_bilinear_table_passes():
    group = group_of(HIGH)
    measured = synthetic([HIGH], nominal.all_points(SLEWS, LOADS), surface)
    rows = nominal.midpoint_check(bench_of(group), measured, SLEWS, LOADS, 5.0, 2.0)
    # four inner points an interval on every line of the other axis, and 16 inside each cell, for four tables
    assert len(rows) == 4 * (2 * 4 * 3 + 3 * 2 * 4 + 2 * 2 * 16)
    assert all(row.passes for row in rows)
    assert max(abs(row.error_ps) for row in rows) < 1e-9


@pytest.mark.parametrize("error_pct, passes", [(5.01, False), (4.99, True), (-5.01, False), (-4.99, True)])
def test_one_midpoint_off(error_pct, passes):
    group = group_of(HIGH)
    measured = synthetic([HIGH], nominal.all_points(SLEWS, LOADS), surface)

    # direct value moved so that the interpolated one misses it by error_pct of itself
    slew, load = 100.0, 23.04
    interpolated = surface(slew, load)
    direct = interpolated / (1 + error_pct / 100)
    measured[nominal.key(HIGH, slew, load)].values["delay_rise"] = direct
    assert abs(interpolated - direct) > 2.0

    rows = nominal.midpoint_check(bench_of(group), measured, SLEWS, LOADS, 5.0, 2.0)
    moved = [row for row in rows if (row.table, row.axis, row.i, row.j, row.slew_ps) == ("cell_rise", "slew", 1, 2,
                                                                                         100.0)]
    assert len(moved) == 1
    assert moved[0].direct == pytest.approx(direct)
    assert moved[0].error_pct == pytest.approx(error_pct)
    assert moved[0].passes is passes
    assert all(row.passes for row in rows if row is not moved[0])


def test_small_error_passes_on_the_absolute_floor():
    group = group_of(HIGH)
    measured = synthetic([HIGH], nominal.all_points(SLEWS, LOADS), surface)
    measured[nominal.key(HIGH, 25.0, 1.44)].values["delay_fall"] -= 1.9
    rows = nominal.midpoint_check(bench_of(group), measured, SLEWS, LOADS, 5.0, 2.0)
    moved = [row for row in rows if row.table == "cell_fall" and (row.slew_ps, row.load_ff) == (25.0, 1.44)]
    assert abs(moved[0].error_pct) > 5.0
    assert all(row.passes for row in rows)


# REFINEMENT

def test_refine_adds_the_worst_point_of_a_failing_interval(monkeypatch):
    group = group_of(HIGH, LOW)
    calls = []

    def measure(bench, points, workers):
        calls.append(len(points))
        return synthetic(bench.arcs.states, points, kinked)

    monkeypatch.setattr(nominal, "measure", measure)
    slews, loads = nominal.refine(bench_of(group), SLEWS, LOADS, 3, 5.0, 2.0, 1)
    assert slews == [10.0, 40.0, 100.0, 160.0]
    assert set(LOADS) <= set(loads)
    assert len(calls) == 2

    # the refined grid passes on the same surface
    measured = synthetic(group.states, nominal.all_points(slews, loads), kinked)
    assert all(row.passes for row in nominal.midpoint_check(bench_of(group), measured, slews, loads, 5.0, 2.0))


def test_refine_keeps_a_passing_grid(monkeypatch):
    group = group_of(HIGH)
    monkeypatch.setattr(nominal, "measure",
                        lambda bench, points, workers: synthetic(bench.arcs.states, points, surface))
    assert nominal.refine(bench_of(group), SLEWS, LOADS, 3, 5.0, 2.0, 1) == (SLEWS, LOADS)


def test_refine_stops_after_its_rounds(monkeypatch):
    group = group_of(HIGH)
    calls = []

    def measure(bench, points, workers):
        calls.append(len(points))
        return synthetic(bench.arcs.states, points, lambda slew, load: 100.0 * abs(slew - 31.0) + load)

    monkeypatch.setattr(nominal, "measure", measure)
    slews, _ = nominal.refine(bench_of(group), SLEWS, LOADS, 1, 5.0, 2.0, 1)
    assert len(calls) == 1
    # the three-quarter point of 10 to 40 ps lies nearest the notch at 31 ps, so it misses furthest
    assert slews == [10.0, 32.5, 40.0, 160.0]


def test_a_miss_off_the_middle_of_a_last_interval_is_caught():
    """A surface that bends near the small end of the last interval in both axes: its bilinear table passes at the
    middle of every interval and the centre of every cell, and misses at the quarter points."""
    def bent(slew, load):
        return surface(slew, load) + 400.0 * math.exp(-((slew - 130.0) / 12.0) ** 2 - ((load - 9.0) / 2.0) ** 2)

    group = group_of(HIGH)
    points = nominal.all_points(SLEWS, LOADS) + nominal.sigma_points(SLEWS, LOADS)
    measured = synthetic([HIGH], points, bent)
    rows = nominal.midpoint_check(bench_of(group), measured, SLEWS, LOADS, 5.0, 2.0)
    middles = {(slew, load) for _, _, _, slew, load in interpolation.midpoints(SLEWS, LOADS)}
    assert all(row.passes for row in rows if (row.slew_ps, row.load_ff) in middles)
    failing = [row for row in rows if not row.passes]
    assert any(row.axis == "cell" and (row.slew_ps, row.load_ff) == (130.0, 10.08) for row in failing)


def miss(axis, i, j, slew, load, direct, interpolated):
    return nominal.MidpointRow("A->Y", "cell_fall", axis, i, j, slew, load, direct, interpolated, False)


@pytest.mark.parametrize("reverse", [False, True])
def test_added_points_take_the_worst_row_of_each_interval(reverse):
    rows = [miss("slew", 1, 2, 145.0, 23.04, 100.0, 94.0),       # 6 % off
            miss("cell", 1, 1, 152.5, 12.24, 71.45, 67.43),      # 5.6 % off
            miss("cell", 1, 1, 130.0, 10.08, 60.0, 52.0),         # 13 % off, the worst of both intervals
            miss("load", 0, 1, 10.0, 11.52, 20.0, 17.5),          # 2.5 ps, adds a load and no slew
            miss("slew", 0, 0, 32.5, 1.44, 10.0, 7.0)]
    slews, loads = nominal.added_points(rows[::-1] if reverse else rows, 5.0, 2.0)
    assert slews == {130.0, 32.5}
    assert loads == {10.08}


def test_added_points_of_no_miss_are_empty():
    assert nominal.added_points([], 5.0, 2.0) == (set(), set())


# INPUT CAPACITANCE

RATIO = 1.33


def charge(rise, fall, threshold=(None, None), transition=(None, None)):
    """Capacitance of each edge over the whole swing, up to the delay threshold and over the input's transition."""
    rise_threshold, fall_threshold = (value if value is not None else whole * 0.75
                                      for value, whole in zip(threshold, (rise, fall)))
    rise_transition, fall_transition = (value if value is not None else whole * 0.85
                                        for value, whole in zip(transition, (rise, fall)))
    return result(capacitance_rise=rise, capacitance_fall=fall,
                  capacitance_rise_threshold=rise_threshold, capacitance_fall_threshold=fall_threshold,
                  capacitance_rise_transition=rise_transition, capacitance_fall_transition=fall_transition)


def test_capacitance_of_each_edge_is_the_mean_charge_up_to_the_threshold():
    other = State("B", (("A", 1), ("C", 1)), "fall")
    measured = {nominal.key(HIGH, 10.0, 1.44): charge(0.50, 0.40, threshold=(0.47, 0.64)),
                nominal.key(LOW, 160.0, 23.04): charge(0.60, 0.80, threshold=(0.49, 0.62)),
                nominal.key(other, 10.0, 1.44): charge(0.30, 0.20, threshold=(0.24, 0.16))}
    pins = nominal.capacitance(bench_of(group_of(HIGH, LOW)), measured, RATIO)
    assert sorted(pins) == ["A", "B"]
    assert pins["A"]["rise_capacitance"] == pytest.approx(0.48)
    assert pins["A"]["fall_capacitance"] == pytest.approx(0.63)
    # the whole swing, the larger edge's mean
    assert pins["A"]["capacitance"] == pytest.approx(0.60)
    assert pins["A"]["measured"]["whole_rise"] == pytest.approx([0.55, 0.50, 0.60])
    assert pins["A"]["measured"]["whole_fall"] == pytest.approx([0.60, 0.40, 0.80])
    assert pins["A"]["measured"]["threshold_fall"] == pytest.approx([0.63, 0.62, 0.64])
    assert pins["A"]["measured"]["transition_rise"] == pytest.approx([0.4675, 0.425, 0.51])
    assert pins["B"]["rise_capacitance"] == pytest.approx(0.24)
    assert pins["B"]["fall_capacitance"] == pytest.approx(0.16)
    assert pins["B"]["capacitance"] == pytest.approx(0.30)
    assert "rise_capacitance_range" not in pins["A"]


@pytest.mark.parametrize("threshold, expected", [(0.452, 0.452), (0.450, 0.6 / 1.33), (0.30, 0.6 / 1.33)])
def test_threshold_charge_stays_inside_the_whole_swing_ratio(threshold, expected):
    # the largest whole-swing charge of the edge over the ratio is 0.6 / 1.33 = 0.4511
    measured = {nominal.key(HIGH, 10.0, 1.44): charge(0.50, 0.40, threshold=(threshold, 0.35)),
                nominal.key(LOW, 160.0, 23.04): charge(0.60, 0.45, threshold=(threshold, 0.35))}
    for order in (measured, dict(reversed(list(measured.items())))):
        pins = nominal.capacitance(bench_of(group_of(HIGH, LOW)), order, RATIO)
        assert pins["A"]["rise_capacitance"] == pytest.approx(expected)
        assert pins["A"]["fall_capacitance"] == pytest.approx(0.35)
        assert pins["A"]["measured"]["threshold_rise"][0] == pytest.approx(threshold)


def test_whole_swing_ratio_below_one_fails():
    measured = {nominal.key(HIGH, 10.0, 1.44): charge(0.50, 0.40)}
    with pytest.raises(ValueError, match="whole_swing_ratio 0.9 must be at least 1"):
        nominal.capacitance(bench_of(group_of(HIGH, LOW)), measured, 0.9)


@pytest.mark.parametrize("first, second", [((0.5, 0.7), (0.6, 0.8)), ((0.6, 0.8), (0.5, 0.7))])
def test_whole_swing_takes_the_larger_edge_in_either_order(first, second):
    measured = {nominal.key(HIGH, 10.0, 1.44): charge(*first), nominal.key(LOW, 40.0, 5.76): charge(*second)}
    assert nominal.capacitance(bench_of(group_of(HIGH, LOW)), measured, RATIO)["A"]["capacitance"] == pytest.approx(0.75)
    swapped = {key: charge(value.values["capacitance_fall"], value.values["capacitance_rise"])
               for key, value in measured.items()}
    assert nominal.capacitance(bench_of(group_of(HIGH, LOW)), swapped, RATIO)["A"]["capacitance"] == pytest.approx(0.75)


@pytest.mark.parametrize("values, edge, convention", [
    (dict(rise=0.0, fall=0.4), "rise", "whole"),
    (dict(rise=0.5, fall=-0.1), "fall", "whole"),
    (dict(rise=0.5, fall=0.4, threshold=(0.0, 0.3)), "rise", "threshold"),
    (dict(rise=0.5, fall=0.4, transition=(0.4, -0.01)), "fall", "transition"),
])
def test_pin_without_charge_fails(values, edge, convention):
    measured = {nominal.key(HIGH, 10.0, 1.44): charge(0.5, 0.4),
                nominal.key(LOW, 40.0, 5.76): charge(**values)}
    with pytest.raises(ValueError, match=rf"pin A draws no charge on a {edge} input \({convention} swing\)"):
        nominal.capacitance(bench_of(group_of(HIGH, LOW)), measured, RATIO)


def test_a_tie_keeps_the_first_state_of_the_group():
    measured = {nominal.key(HIGH, 40.0, 5.76): result(delay_fall=31.0),
                nominal.key(LOW, 40.0, 5.76): result(delay_fall=31.0)}
    assert nominal.slowest_state(group_of(HIGH, LOW), measured, "delay", "fall", 40.0, 5.76) is HIGH
    assert nominal.slowest_state(group_of(LOW, HIGH), measured, "delay", "fall", 40.0, 5.76) is LOW
