import bisect
import math

import numpy as np


def check_axis(axis, name):
    axis = [float(value) for value in axis]
    if len(axis) < 2:
        raise ValueError(f"{name} needs at least two points")
    if any(not np.isfinite(value) for value in axis):
        raise ValueError(f"{name} holds a value that is not finite")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise ValueError(f"{name} must increase strictly")
    return axis


def bilinear(slews, loads, table, slew, load):
    """Liberty's table lookup: linear in each axis between the two nearest indices, extrapolated at the ends."""
    slews = check_axis(slews, "slew index")
    loads = check_axis(loads, "load index")
    table = np.asarray(table, dtype=float)
    if table.shape != (len(slews), len(loads)):
        raise ValueError(f"table shape {table.shape} does not match indices {len(slews)}x{len(loads)}")
    if not np.all(np.isfinite(table)):
        raise ValueError("table holds a value that is not finite")
    i = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def midpoints(slews, loads):
    """Middle of every interval in both axes on the grid lines, and the centre of every cell. The sigma tables
    are checked here alone, because each sigma point costs a ranking and a grid of its own."""
    points = []
    for i in range(len(slews) - 1):
        middle = (slews[i] + slews[i + 1]) / 2
        for j, load in enumerate(loads):
            points.append(("slew", i, j, middle, load))
    for j in range(len(loads) - 1):
        middle = (loads[j] + loads[j + 1]) / 2
        for i, slew in enumerate(slews):
            points.append(("load", i, j, slew, middle))
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            points.append(("centre", i, j, (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2))
    return points


# NLDM CHECK POINTS
# A concave delay bends most near one end of a long interval, so the worst bilinear error of an interval often
# lies off its middle. Each interval is checked at its quarter points and its geometric midpoint as well.
FRACTIONS = (0.25, 0.5, 0.75)


def inner_points(low, high):
    """The quarter, half and three-quarter points of an interval and its geometric midpoint, in order."""
    if not 0 < low < high:
        raise ValueError(f"interval {low!r} to {high!r} must be positive and increasing")
    points = [low + fraction * (high - low) for fraction in FRACTIONS] + [math.sqrt(low * high)]
    return sorted(points)


def between_points(slews, loads):
    """Every inner point of every interval on each grid line of the other axis ('slew', 'load'), and every
    pair of inner points inside each cell ('cell'), with the interval or grid indices i and j."""
    slews, loads = check_axis(slews, "slew index"), check_axis(loads, "load index")
    inner_slews = [inner_points(slews[i], slews[i + 1]) for i in range(len(slews) - 1)]
    inner_loads = [inner_points(loads[j], loads[j + 1]) for j in range(len(loads) - 1)]
    points = []
    for i, inside in enumerate(inner_slews):
        for slew in inside:
            points += [("slew", i, j, slew, load) for j, load in enumerate(loads)]
    for j, inside in enumerate(inner_loads):
        for load in inside:
            points += [("load", i, j, slew, load) for i, slew in enumerate(slews)]
    for i, slews_inside in enumerate(inner_slews):
        for j, loads_inside in enumerate(inner_loads):
            points += [("cell", i, j, slew, load) for slew in slews_inside for load in loads_inside]
    return points


def within(value, reference, limit_pct, limit_ps):
    """True where the error is inside the percentage or inside the absolute limit."""
    error = abs(value - reference)
    return error <= limit_ps or error <= limit_pct / 100.0 * abs(reference)
