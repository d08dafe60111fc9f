import json
import math
import re

import numpy as np
import pytest

from irva import characterise, nominal, ranking, reconstruction, runner, sampling

# INVx1 at the smallest slew and largest load, where rise and fall sigma differ by about a fifth
SLEW, LOAD = 10.0, 23.04


@pytest.fixture(scope="module")
def point(settings, tmp_path_factory):
    import os

    from irva.bench import Bench

    folder = tmp_path_factory.mktemp("sigma_point")
    here = os.getcwd()
    os.chdir(folder)
    try:
        bench = Bench(settings, "INVx1", "R", "tt")
        measured = nominal.measure(bench, [(SLEW, LOAD)], 2)
        sigma_of = ranking.sigmas(bench, settings.sigma0_volts("R"), settings.number("grid.lmin_nm"))
        rank_sigma = settings.number("variation.rank_sigma")
        ranked = ranking.rank(bench, [(SLEW, LOAD)], measured, sigma_of, rank_sigma, 2)
        sampled = sampling.grids(bench, [(SLEW, LOAD)], measured, ranked, sigma_of,
                                 settings.count("variation.grid_points"), settings.number("variation.span_sigma"), 2)
        results = sampling.reconstruct(bench, [(SLEW, LOAD)], measured, ranked, sampled, sigma_of,
                                       settings.number("variation.integral_span_sigma"),
                                       settings.count("variation.cdf_points"),
                                       settings.number("variation.failure_sigmas"),
                                       settings.number("variation.tail_probability"))
    finally:
        os.chdir(here)
    state = bench.arcs.states[0]
    where = nominal.key(state, SLEW, LOAD)
    return dict(measured=measured[where], ranked=ranked[where], sampled=sampled, results=results, where=where,
                rank_sigma=rank_sigma, sigma_of=sigma_of, folder=folder)


def linear_sigma(point, edge):
    """Hand estimate: the slope of each grid axis between -2 and +2 sigma, added in quadrature."""
    pair = sampling.grid_pair(point["ranked"]["pairs"][(edge, "delay")])
    grid = point["sampled"][(point["where"], pair)]
    values = grid["values"][f"delay_{edge}"]
    middle = len(grid["x"]) // 2
    along_x = (values[middle + 1, middle] - values[middle - 1, middle]) / 2
    along_y = (values[middle, middle + 1] - values[middle, middle - 1]) / 2
    step_sigma = 2 * point["rank_sigma"] / (len(grid["x"]) - 1)
    return math.hypot(along_x, along_y) / step_sigma


def test_delay_sigma_matches_a_hand_estimate_by_edge(point):
    rise = point["results"][(point["where"], "rise", "delay")].sigma
    fall = point["results"][(point["where"], "fall", "delay")].sigma
    assert rise == pytest.approx(linear_sigma(point, "rise"), rel=0.03)
    assert fall == pytest.approx(linear_sigma(point, "fall"), rel=0.03)

    # the two edges differ by more than the tolerance, so swapped edges would fail above
    assert abs(rise - fall) / fall > 0.15


def test_ranking_scores_bound_the_sigma(point):
    """The -6 to +6 sigma secants of a convex delay overstate the slope, but by far less than 2."""
    for edge in ("rise", "fall"):
        sigma = point["results"][(point["where"], edge, "delay")].sigma
        secant = math.sqrt(sum((row.score(edge, "delay") / (2 * point["rank_sigma"])) ** 2
                               for row in point["ranked"]["rows"]))
        assert sigma < secant < 1.2 * sigma


def test_grid_edge_equals_the_ranking_run(point):
    rows = {row.transistor: row for row in point["ranked"]["rows"]}
    pair = sampling.grid_pair(point["ranked"]["pairs"][("rise", "delay")])
    grid = point["sampled"][(point["where"], pair)]
    middle = len(grid["x"]) // 2
    second_low = grid["values"]["delay_rise"][middle, 0]
    first_high = grid["values"]["delay_rise"][-1, middle]
    assert second_low == pytest.approx(rows[pair[1]].minus["delay_rise"], rel=1e-3)
    assert first_high == pytest.approx(rows[pair[0]].plus["delay_rise"], rel=1e-3)


def test_mean_is_near_nominal(point):
    for edge in ("rise", "fall"):
        result = point["results"][(point["where"], edge, "delay")]
        assert result.mean == pytest.approx(point["measured"].values[f"delay_{edge}"], rel=0.02)


def test_failure_probability_matches_sampling_the_surface(point):
    """A second estimate of P[T > mean + 3 sigma]: a million normal draws through the same surface."""
    from irva import reconstruction

    result = point["results"][(point["where"], "rise", "delay")]
    grid = point["sampled"][(point["where"], sampling.grid_pair(result.pair))]
    surface = reconstruction.Surface(grid["x"], grid["y"], grid["values"]["delay_rise"])
    generator = np.random.default_rng(20261219)
    x = generator.standard_normal(1_000_000) * point["sigma_of"][result.pair[0]]
    y = generator.standard_normal(1_000_000) * point["sigma_of"][result.pair[1]]
    sampled = np.mean(surface(x, y) > result.t_max)
    assert result.failure_probability == pytest.approx(sampled, rel=0.1)
    assert 1e-4 < result.failure_probability < 1e-2


# TRACED TO ITS DECKS

@pytest.fixture(scope="module")
def stored(point):
    """The point's rankings, grids and reconstructions as the details file holds them."""
    details = characterise.sigma_details({point["where"]: point["ranked"]}, point["sampled"], point["results"],
                                         point["sigma_of"], point["rank_sigma"], [1e-3])
    return json.loads(json.dumps(details))


def stored_grid(stored, row):
    return next(grid for grid in stored["grids"] if (grid["state"], grid["slew_ps"], grid["load_ff"], grid["pair"])
                == (row["state"], row["slew_ps"], row["load_ff"], row["pair"]))


def test_sigma_rebuilt_from_its_stored_grid(stored, settings):
    assert len(stored["reconstruction"]) == 4
    for row in stored["reconstruction"]:
        grid = stored_grid(stored, row)
        surface = reconstruction.Surface(grid["x_volts"], grid["y_volts"], grid["values"][f"{row['kind']}_{row['edge']}"])
        sigma_x, sigma_y = (stored["sigma_of_volts"][name] for name in row["pair"])
        _, sigma = reconstruction.moments(surface, sigma_x, sigma_y, settings.number("variation.integral_span_sigma"))
        assert sigma == pytest.approx(row["sigma"], rel=1e-12)


def test_grid_decks_named_by_their_digests(stored, point):
    """Each stored digest finds its cache entry, whose title holds the grid's shifts and whose values the grid's."""
    for grid in stored["grids"]:
        assert len(grid["digests"]) == len(grid["x_volts"]) * len(grid["y_volts"])
        for index, digests in enumerate(grid["digests"]):
            i, j = divmod(index, len(grid["y_volts"]))
            assert len(digests) == 2
            for digest in digests:
                entry = json.loads((point["folder"] / runner.cache_path(digest)).read_text())
                shifts = dict(re.findall(r"dvt_(\w+)=([-+0-9.]+)mV", entry["label"]))
                assert float(shifts[grid["pair"][0]]) == pytest.approx(grid["x_volts"][i] * 1e3, abs=1e-3)
                assert float(shifts[grid["pair"][1]]) == pytest.approx(grid["y_volts"][j] * 1e3, abs=1e-3)
                edge = next(edge for edge in ("rise", "fall") if f"delay_{edge}" in entry["values"])
                assert entry["values"][f"delay_{edge}"] * 1e12 == pytest.approx(grid["values"][f"delay_{edge}"][i][j],
                                                                              rel=1e-12)
