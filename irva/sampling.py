from dataclasses import dataclass

import numpy as np

from . import reconstruction
from .bench import KINDS
from .decks import EDGES, count as count_decks
from .nominal import key
from .ranking import natural


@dataclass
class Result:
    """The reconstructed distribution of one kind and edge at one state and point."""
    pair: tuple
    nominal: float
    mean: float
    sigma: float
    t_max: float
    failure_probability: float
    extension_share: float
    decks: int
    distribution: object


def grid_pair(pair):
    """A pair's grid is shared by every edge and kind that ranks the same two transistors first."""
    return tuple(sorted(pair, key=natural))


def grids(bench, points, nominal, ranked, sigma_of, grid_points, span_sigma, workers):
    """Uniform grid of each top pair, one deck a grid point."""
    setups, holds, keys = [], [], []
    axes = {}
    for state in bench.arcs.states:
        for slew, load in points:
            point = key(state, slew, load)
            base = nominal[point]
            for pair in sorted({grid_pair(pair) for pair in ranked[point]["pairs"].values()}):
                first, second = (bench.cell.transistor(name) for name in pair)
                x, y = reconstruction.grid_axes(sigma_of[first.name], sigma_of[second.name], grid_points, span_sigma)
                axes[(point, pair)] = (x, y)
                for i, shift_x in enumerate(x):
                    for j, shift_y in enumerate(y):
                        shifts = ((first.parameter, float(shift_x)), (second.parameter, float(shift_y)))
                        setups.append(bench.setup(state, slew, load, shifts, "grid", base))
                        holds.append(bench.hold_after(base))
                        keys.append((point, pair, i, j))
    results = bench.run(setups, holds, workers, f"{bench.name} {bench.corner_name} grid")
    measured = dict(zip(keys, results))

    out = {}
    for (point, pair), (x, y) in axes.items():
        values = {}
        for edge in EDGES:
            for kind in KINDS:
                name = f"{kind}_{edge}"
                values[name] = np.array([[measured[(point, pair, i, j)].values[name] for j in range(len(y))]
                                         for i in range(len(x))])
        digests = [list(measured[(point, pair, i, j)].digests) for i in range(len(x)) for j in range(len(y))]
        out[(point, pair)] = {"x": x, "y": y, "values": values, "digests": digests}
    return out


def reconstruct(bench, points, nominal, ranked, sampled, sigma_of, integral_span_sigma, cdf_points,
                failure_sigmas, tail_probability):
    out = {}
    for state in bench.arcs.states:
        for slew, load in points:
            point = key(state, slew, load)
            for edge in EDGES:
                for kind in KINDS:
                    name = f"{kind}_{edge}"
                    pair = grid_pair(ranked[point]["pairs"][(edge, kind)])
                    grid = sampled[(point, pair)]
                    surface = reconstruction.Surface(grid["x"], grid["y"], grid["values"][name])
                    distribution = reconstruction.distribution(
                        surface, sigma_of[pair[0]], sigma_of[pair[1]], integral_span_sigma, cdf_points,
                        tail_probability)
                    centre = nominal[point].values[name]
                    t_max = distribution.mean + failure_sigmas * distribution.sigma
                    probability, share = distribution.failure_probability(t_max)
                    decks = ranked[point]["decks"] + count_decks(grid["digests"])
                    out[(point, edge, kind)] = Result(pair, centre, distribution.mean, distribution.sigma, t_max,
                                                      float(probability), float(share), decks, distribution)
    return out
