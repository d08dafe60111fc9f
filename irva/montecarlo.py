import hashlib

import numpy as np

from .bench import KINDS
from .decks import EDGES
from .nominal import key
from .sampling import grid_pair

MODES = ("two_device", "all_device")
MEASURES = tuple(f"{kind}_{edge}" for edge in EDGES for kind in KINDS)


def stream(seed, *names):
    """A PCG64 stream of its own for every cell, state, mode and pair, spawned from the run's seed.

    The spawn key comes from the names rather than from a position in the configuration, so adding a cell moves
    no other cell's draws.
    """
    words = tuple(int.from_bytes(hashlib.sha256(name.encode()).digest()[:4], "big") for name in names)
    return np.random.Generator(np.random.PCG64(np.random.SeedSequence(seed, spawn_key=words)))


def grid_pairs(ranked_point):
    """The distinct sampled pairs of a point, in the order of their grids."""
    return sorted({grid_pair(pair) for pair in ranked_point["pairs"].values()})


def sample(bench, states, slew, load, nominal, ranked, seed, samples, workers):
    """Two-device and all-device samples of every state at one point; each sample is one deck."""
    plans, setups, holds = [], [], []
    transistors = [transistor.name for transistor in bench.cell.transistors]
    for state in states:
        point = key(state, slew, load)
        base = nominal[point]
        chosen = [("two_device", pair) for pair in grid_pairs(ranked[point])] + [("all_device", tuple(transistors))]
        for mode, names in chosen:
            parts = [bench.name, state.name, mode] + (list(names) if mode == "two_device" else [])
            z = stream(seed, *parts).standard_normal((samples, len(names)))
            plans.append((state.name, mode, names, z, len(setups)))
            for index, row in enumerate(z):
                draws = [bench.draw(name, value) for name, value in zip(names, row)]
                setups.append(bench.setup(state, slew, load, (), f"montecarlo {mode} {index}", base, draws))
                holds.append(bench.hold_after(base))
    results = bench.run(setups, holds, workers, f"{bench.name} {bench.corner_name} montecarlo")

    out = {}
    for state_name, mode, names, z, start in plans:
        runs = results[start:start + samples]
        entry = {
            "transistors": list(names), "z": z.tolist(),
            "values": {name: [run.values[name] for run in runs] for name in MEASURES},
            "deck_volts": {name: [run.values[f"shift_{name}"] for run in runs] for name in names},
            "digests": [list(run.digests) for run in runs],
        }
        state = out.setdefault(state_name, {"two_device": [], "all_device": None})
        if mode == "two_device":
            state["two_device"].append(entry)
        else:
            state["all_device"] = entry
    return out


def paired(entry, surfaces, sigma_of):
    """The sampled surfaces at the two-device draws, in volts of the Python area law."""
    first, second = entry["transistors"]
    z = np.asarray(entry["z"])
    x, y = z[:, 0] * sigma_of[first], z[:, 1] * sigma_of[second]
    return {name: surface(x, y).tolist() for name, surface in surfaces.items()}


def law_difference(entry, sigma_of):
    """Largest difference between the deck's volts and the Python law's over a mode's draws, in Python sigmas."""
    z = np.asarray(entry["z"])
    worst = 0.0
    for column, name in enumerate(entry["transistors"]):
        deck = np.asarray(entry["deck_volts"][name])
        worst = max(worst, float(np.max(np.abs(deck / sigma_of[name] - z[:, column]))))
    return worst


# UNSEEN POINTS

def offgrid(bench, states, points, nominal, ranked, sigma_of, pairs_sigma, workers):
    """Direct runs of each sampled pair at threshold pairs between the grid lines."""
    plans, setups, holds = [], [], []
    for state in states:
        for slew, load in points:
            point = key(state, slew, load)
            base = nominal[point]
            for pair in grid_pairs(ranked[point]):
                first, second = (bench.cell.transistor(name) for name in pair)
                for sigma_x, sigma_y in pairs_sigma:
                    volts = (sigma_x * sigma_of[first.name], sigma_y * sigma_of[second.name])
                    shifts = ((first.parameter, volts[0]), (second.parameter, volts[1]))
                    setups.append(bench.setup(state, slew, load, shifts, "offgrid", base))
                    holds.append(bench.hold_after(base))
                    plans.append((point, pair, (sigma_x, sigma_y), volts))
    results = bench.run(setups, holds, workers, f"{bench.name} {bench.corner_name} offgrid")
    return [(point, pair, sigmas, volts, run) for (point, pair, sigmas, volts), run in zip(plans, results)]


def offgrid_rows(runs, ranked, sampled_surfaces):
    """Surface against direct run for every kind and edge whose grid the off-grid pair belongs to."""
    rows = []
    for point, pair, sigmas, volts, run in runs:
        state, slew, load = point
        for edge in EDGES:
            for kind in KINDS:
                if grid_pair(ranked[point]["pairs"][(edge, kind)]) != pair:
                    continue
                name = f"{kind}_{edge}"
                surface = sampled_surfaces[(point, pair)][name]
                rows.append({"state": state, "slew_ps": slew, "load_ff": load, "edge": edge, "kind": kind,
                             "pair": list(pair), "sigmas": list(sigmas), "volts": list(volts),
                             "surface": float(surface(*volts)), "direct": run.values[name], "digests": list(run.digests)})
    return rows


def check_offgrid_sigmas(pairs_sigma, grid_points, span_sigma, source):
    """Every off-grid pair lies inside the grid and between its lines in both axes."""
    step = 2.0 * span_sigma / (grid_points - 1)
    for index, pair in enumerate(pairs_sigma):
        if len(pair) != 2:
            raise ValueError(f"{source}: 'unseen.offgrid_sigmas[{index}]' must be a pair")
        for value in pair:
            if not abs(value) < span_sigma:  # NaN fails here too
                raise ValueError(f"{source}: 'unseen.offgrid_sigmas[{index}]' = {value:g} lies outside the grid's "
                                 f"+-{span_sigma:g} sigma")
            offset = (value + span_sigma) / step
            if abs(offset - round(offset)) < 1e-6:
                raise ValueError(f"{source}: 'unseen.offgrid_sigmas[{index}]' = {value:g} lies on a grid line")
