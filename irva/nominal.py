from dataclasses import dataclass

from . import gates, interpolation

# Liberty table name: (kind, output edge)
TABLES = {
    "cell_rise": ("delay", "rise"),
    "cell_fall": ("delay", "fall"),
    "rise_transition": ("transition", "rise"),
    "fall_transition": ("transition", "fall"),
}
SIGMA_TABLES = {f"ocv_sigma_{name}": kind_edge for name, kind_edge in TABLES.items()}


@dataclass
class MidpointRow:
    group: str
    table: str
    axis: str
    i: int
    j: int
    slew_ps: float
    load_ff: float
    direct: float
    interpolated: float
    passes: bool

    @property
    def error_ps(self):
        return self.interpolated - self.direct

    @property
    def error_pct(self):
        return 100.0 * self.error_ps / self.direct


def key(state, slew, load):
    return (state.name, round(float(slew), 6), round(float(load), 6))


def measure(bench, points, workers):
    """Nominal run of every side state at every (slew, load) point."""
    setups, keys = [], []
    for state in bench.arcs.states:
        for slew, load in points:
            setups.append(bench.setup(state, slew, load))
            keys.append(key(state, slew, load))
    results = bench.run(setups, [bench.first_hold] * len(setups), workers,
                        f"{bench.name} {bench.corner_name} nominal")
    return dict(zip(keys, results))


def grid_points(slews, loads):
    return [(slew, load) for slew in slews for load in loads]


def slowest_state(group, measured, kind, edge, slew, load):
    """The slowest side state that a group allows at a point, in the table's own kind: the largest nominal
    delay for a delay table and the largest nominal transition for a transition table. Taking the transition
    of the slowest-delay state instead makes a table that jumps where two states' delays cross (design review
    case 28). Ties keep the first state of the group."""
    if kind not in ("delay", "transition"):
        raise ValueError(f"{group.name}: no table kind {kind!r}")
    slowest = None
    for state in group.states:
        value = measured[key(state, slew, load)].values[f"{kind}_{edge}"]
        if slowest is None or value > slowest[0]:
            slowest = (value, state)
    return slowest[1]


def group_value(group, measured, table, slew, load):
    """A group's entry, taken from its slowest state in the table's kind."""
    kind, edge = TABLES[table]
    state = slowest_state(group, measured, kind, edge, slew, load)
    return measured[key(state, slew, load)].values[f"{kind}_{edge}"], state


def tables(bench, measured, slews, loads):
    """NLDM tables of every group, with the state behind each entry."""
    out = []
    for group in bench.arcs.groups:
        entry = {"group": group, "tables": {}, "states": {}}
        for table in TABLES:
            values, states = [], []
            for slew in slews:
                row, row_states = [], []
                for load in loads:
                    value, state = group_value(group, measured, table, slew, load)
                    row.append(value)
                    row_states.append(state.name)
                values.append(row)
                states.append(row_states)
            entry["tables"][table] = values
            entry["states"][table] = states
        out.append(entry)
    return out


def midpoint_check(bench, measured, slews, loads, limit_pct, limit_ps):
    """Bilinear value of every NLDM table against the direct run at every point between the grid points."""
    rows = []
    built = tables(bench, measured, slews, loads)
    for entry in built:
        group = entry["group"]
        for table, values in entry["tables"].items():
            for axis, i, j, slew, load in interpolation.between_points(slews, loads):
                direct, _ = group_value(group, measured, table, slew, load)
                interpolated = interpolation.bilinear(slews, loads, values, slew, load)
                rows.append(MidpointRow(group.name, table, axis, i, j, slew, load, direct, interpolated,
                                        interpolation.within(interpolated, direct, limit_pct, limit_ps)))
    return rows


def all_points(slews, loads):
    """The grid and every point between its points where the NLDM tables are checked."""
    points = grid_points(slews, loads)
    points += [(slew, load) for _, _, _, slew, load in interpolation.between_points(slews, loads)]
    return points


def sigma_points(slews, loads):
    """The sigma grid and the midpoints where the ocv_sigma tables are checked."""
    points = grid_points(slews, loads)
    points += [(slew, load) for _, _, _, slew, load in interpolation.midpoints(slews, loads)]
    return points


def added_points(failing, limit_pct, limit_ps):
    """For every interval with a failing row, the slew or load of its worst row: the slew of a row off a slew
    interval, the load of a row off a load interval, and both for a row inside a cell."""
    worst_slews, worst_loads = {}, {}
    for row in failing:
        excess = gates.excess(row.interpolated, row.direct, limit_pct, limit_ps)
        if row.axis in ("slew", "cell") and excess > worst_slews.get(row.i, (0.0, None))[0]:
            worst_slews[row.i] = (excess, row.slew_ps)
        if row.axis in ("load", "cell") and excess > worst_loads.get(row.j, (0.0, None))[0]:
            worst_loads[row.j] = (excess, row.load_ff)
    return {slew for _, slew in worst_slews.values()}, {load for _, load in worst_loads.values()}


def refine(bench, slews, loads, rounds, limit_pct, limit_ps, workers):
    """Add the worst failing point of every failing interval to its axis, at most `rounds` times."""
    slews, loads = list(slews), list(loads)
    for _ in range(rounds):
        measured = measure(bench, all_points(slews, loads), workers)
        failing = [row for row in midpoint_check(bench, measured, slews, loads, limit_pct, limit_ps)
                   if not row.passes]
        if not failing:
            break
        new_slews, new_loads = added_points(failing, limit_pct, limit_ps)
        slews = sorted(set(slews) | new_slews)
        loads = sorted(set(loads) | new_loads)
    return slews, loads


# charge windows of an input edge: the whole swing, the input's own transition, and up to its delay threshold
CONVENTIONS = {"whole": "", "transition": "_transition", "threshold": "_threshold"}
EDGES = ("rise", "fall")


def capacitance(bench, measured, whole_swing_ratio):
    """Capacitance of each input from the charge that its source delivers, over every side state and point that
    drives the pin.

    rise_ and fall_capacitance take the charge up to the input's delay threshold over that part of the swing,
    the mean for each edge. Measured against receivers inside paths, it matched the load that a driver sees at
    its own 50 % point within about 1 %, where the charge over the whole swing read 24 to 29 % high, because the
    receiver's Miller charge arrives after that point (design review finding 15). It never goes below the
    largest charge over the whole swing of that edge over whole_swing_ratio, because sign-off holds a pin's
    capacitance to that charge within a factor of 1.35 and INVx1_R's came to 1.353 at ss. capacitance keeps the
    charge over the whole swing, the larger edge's mean. Every convention's mean, least and greatest value go
    in 'measured' for the reports."""
    if not whole_swing_ratio >= 1.0:
        raise ValueError(f"{bench.name}: whole_swing_ratio {whole_swing_ratio!r} must be at least 1")
    pins = {}
    for (state_name, _, _), record in measured.items():
        pin = state_name.split("|")[0]
        entry = pins.setdefault(pin, {})
        for convention, suffix in CONVENTIONS.items():
            for edge in EDGES:
                entry.setdefault(f"{convention}_{edge}", []).append(record.values[f"capacitance_{edge}{suffix}"])
    out = {}
    for pin, entry in pins.items():
        for name, values in entry.items():
            if min(values) <= 0:
                convention, edge = name.split("_")
                raise ValueError(f"{bench.name}: pin {pin} draws no charge on a {edge} input ({convention} swing)")
        mean = {name: sum(values) / len(values) for name, values in entry.items()}
        floor = {edge: max(entry[f"whole_{edge}"]) / whole_swing_ratio for edge in EDGES}
        out[pin] = {
            "capacitance": max(mean["whole_rise"], mean["whole_fall"]),
            "rise_capacitance": max(mean["threshold_rise"], floor["rise"]),
            "fall_capacitance": max(mean["threshold_fall"], floor["fall"]),
            "measured": {name: [mean[name], min(values), max(values)] for name, values in sorted(entry.items())},
        }
    return out
