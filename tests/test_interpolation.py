import math

import pytest

from irva.interpolation import between_points, bilinear, inner_points, midpoints, within

SLEWS = [10.0, 40.0, 160.0]
LOADS = [1.0, 2.0, 4.0, 8.0]
TABLE = [
    [10.0, 12.0, 15.0, 21.0],
    [14.0, 17.0, 22.0, 30.0],
    [30.0, 36.0, 45.0, 61.0],
]


# LOOKUP

def test_last_interval_of_both_axes():
    # u = 30/120 = 0.25, v = 3/4 = 0.75 between 22, 45, 30 and 61
    assert bilinear(SLEWS, LOADS, TABLE, 70.0, 7.0) == pytest.approx(35.25, rel=1e-12)


def test_first_interval_of_both_axes():
    # u = 0.5, v = 0.25 between 10, 14, 12 and 17
    assert bilinear(SLEWS, LOADS, TABLE, 25.0, 1.25) == pytest.approx(12.625, rel=1e-12)


def test_beyond_the_last_point():
    # u = 160/120 on the last slew interval, v = 1.5 on the last load interval
    assert bilinear(SLEWS, LOADS, TABLE, 200.0, 10.0) == pytest.approx(242.0 / 3.0, rel=1e-12)


def test_exact_at_nodes():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[i][j], rel=1e-12)


# BAD TABLES

def test_wrong_shape():
    with pytest.raises(ValueError, match="shape"):
        bilinear(SLEWS, LOADS, [row[:3] for row in TABLE], 20.0, 3.0)
    with pytest.raises(ValueError, match="shape"):
        bilinear(SLEWS, LOADS, TABLE[:2], 20.0, 3.0)


@pytest.mark.parametrize("slews, loads", [
    ([10.0, 10.0, 160.0], LOADS),
    ([10.0, 160.0, 40.0], LOADS),
    (SLEWS, [1.0, 2.0, 2.0, 8.0]),
    (SLEWS, [8.0, 4.0, 2.0, 1.0]),
])
def test_axis_must_increase(slews, loads):
    with pytest.raises(ValueError, match="increase"):
        bilinear(slews, loads, TABLE, 20.0, 3.0)


def test_nan_refused():
    table = [list(row) for row in TABLE]
    table[1][2] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        bilinear(SLEWS, LOADS, table, 20.0, 3.0)
    with pytest.raises(ValueError, match="not finite"):
        bilinear([10.0, math.nan, 160.0], LOADS, TABLE, 20.0, 3.0)


# LIMITS

@pytest.mark.parametrize("value, reference, inside", [
    # 5 % of 100 ps is wider than 2 ps
    (104.9, 100.0, True), (105.1, 100.0, False), (95.1, 100.0, True), (94.9, 100.0, False),
    # 2 ps is wider than 5 % of 10 ps
    (11.9, 10.0, True), (12.1, 10.0, False), (8.1, 10.0, True), (7.9, 10.0, False),
    # exactly at each limit, and just past it
    (12.0, 10.0, True), (8.0, 10.0, True), (12.000001, 10.0, False), (7.999999, 10.0, False),
    (105.0, 100.0, True), (95.0, 100.0, True), (105.000001, 100.0, False), (94.999999, 100.0, False),
])
def test_within_limits(value, reference, inside):
    assert within(value, reference, 5.0, 2.0) is inside


# MIDPOINTS

def test_midpoint_count():
    points = midpoints(SLEWS, LOADS)
    assert len(points) == 2 * 4 + 3 * 3 + 2 * 3 == 23
    assert ("centre", 1, 2, 100.0, 6.0) in points


# POINTS BETWEEN THE GRID POINTS

def test_inner_points_of_an_interval():
    assert inner_points(100.0, 160.0) == pytest.approx([115.0, 126.4911064, 130.0, 145.0])
    assert inner_points(5.76, 23.04) == pytest.approx([10.08, 11.52, 14.4, 18.72])


@pytest.mark.parametrize("low, high", [(40.0, 40.0), (160.0, 40.0), (0.0, 40.0), (-10.0, 40.0)])
def test_inner_points_of_a_bad_interval_fail(low, high):
    with pytest.raises(ValueError, match="positive and increasing"):
        inner_points(low, high)


def test_between_points_cover_every_interval_and_cell():
    points = between_points(SLEWS, LOADS)
    # 2 slew intervals on 4 load lines, 3 load intervals on 3 slew lines, 6 cells of 16, with 4 points an interval
    assert len(points) == 2 * 4 * 4 + 3 * 3 * 4 + 6 * 16
    # the last interval of both axes, at the quarter points and the geometric midpoints
    assert ("slew", 1, 3, 130.0, 8.0) in points
    assert ("load", 2, 2, 160.0, 7.0) in points
    assert ("cell", 1, 2, 70.0, 7.0) in points
    assert any(kind == "cell" and (i, j) == (1, 2) and slew == pytest.approx(80.0) and load == pytest.approx(
        math.sqrt(32.0)) for kind, i, j, slew, load in points)
    assert not [point for point in points if point[3] in SLEWS and point[4] in LOADS]


def test_between_points_refuse_a_bad_axis():
    with pytest.raises(ValueError, match="increase"):
        between_points([10.0, 160.0, 40.0], LOADS)
    with pytest.raises(ValueError, match="at least two"):
        between_points(SLEWS, [1.0])
