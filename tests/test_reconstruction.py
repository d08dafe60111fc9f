import copy

import numpy as np
import pytest
from scipy.integrate import cumulative_trapezoid
from scipy.stats import norm

from irva.reconstruction import Surface, distribution, grid_axes

SIGMA_X = 0.0144  # V
SIGMA_Y = 0.0102  # V
GRID_POINTS = 7
SPAN_SIGMA = 6.0
INTEGRAL_SPAN_SIGMA = 8.0
SWEEP_POINTS = 100
TAIL_PROBABILITY = 1e-9
DECADES = range(1, 10)  # tail points 1e-1 to 1e-9, on both sides
TAIL_POINTS = 2 * len(DECADES) + 1  # with the median

DRAWS = 1_000_000
SEED = 20261219
STANDARD_ERRORS = 5.0

D0 = 40.0  # ps
SLOPE_X = 400.0  # ps/V
SLOPE_Y = -900.0  # ps/V


def curved(x, y):
    return 30.0 + 500.0 * x - 700.0 * y + 9000.0 * x * y + 20000.0 * x**2


def skewed(x, y):
    return 30.0 + 500.0 * x - 700.0 * y + 1200.0 * x * y + 1500.0 * x**2 + 2000.0 * y**2


def linear_distribution(slope_x, slope_y, sigma_x, sigma_y):
    x, y = grid_axes(sigma_x, sigma_y, GRID_POINTS, SPAN_SIGMA)
    surface = Surface(x, y, D0 + slope_x * x[:, None] + slope_y * y[None, :])
    return distribution(surface, sigma_x, sigma_y, INTEGRAL_SPAN_SIGMA, SWEEP_POINTS, TAIL_PROBABILITY)


@pytest.fixture(scope="module")
def curved_surface():
    x, y = grid_axes(SIGMA_X, SIGMA_Y, GRID_POINTS, SPAN_SIGMA)
    return Surface(x, y, curved(x[:, None], y[None, :]))


@pytest.fixture(scope="module")
def linear():
    return linear_distribution(SLOPE_X, SLOPE_Y, SIGMA_X, SIGMA_Y)


@pytest.fixture(scope="module")
def sampled():
    """The skewed surface's distribution, and a million seeded draws through the same surface, sorted."""
    x, y = grid_axes(SIGMA_X, SIGMA_Y, GRID_POINTS, SPAN_SIGMA)
    surface = Surface(x, y, skewed(x[:, None], y[None, :]))

    # The surface must rise in x and fall in y over the whole integral, as a delay does.
    # Where a contour turns back along a search line, the outer integrand has a kink
    # and the integral is off by about 1e-3, which this test would report as a CDF error.
    box = np.linspace(-INTEGRAL_SPAN_SIGMA, INTEGRAL_SPAN_SIGMA, 81)
    values = surface.grid(box * SIGMA_X, box * SIGMA_Y)
    assert np.all(np.diff(values, axis=0) > 0.0) and np.all(np.diff(values, axis=1) < 0.0)

    generator = np.random.default_rng(SEED)
    draws = surface(generator.standard_normal(DRAWS) * SIGMA_X, generator.standard_normal(DRAWS) * SIGMA_Y)
    result = distribution(surface, SIGMA_X, SIGMA_Y, INTEGRAL_SPAN_SIGMA, SWEEP_POINTS, TAIL_PROBABILITY)
    return result, np.sort(draws)


def sampled_cdf(draws, t_max):
    return np.searchsorted(draws, t_max, side="right") / draws.size


def binomial_tolerance(probability):
    """Five standard errors of a share of DRAWS, and one draw."""
    return STANDARD_ERRORS * np.sqrt(probability * (1.0 - probability) / DRAWS) + 1.0 / DRAWS


# INTERPOLATION

def test_spline_exact_at_nodes(curved_surface):
    x, y = np.meshgrid(curved_surface.x, curved_surface.y, indexing="ij")
    assert np.allclose(curved_surface(x, y), curved_surface.values, rtol=1e-12, atol=0.0)
    assert np.allclose(curved_surface.grid(curved_surface.x, curved_surface.y), curved_surface.values, rtol=1e-12, atol=0.0)


def test_spline_off_grid(curved_surface):
    x_axis, y_axis = curved_surface.x, curved_surface.y
    x = np.array([0.3 * x_axis[-1], 0.5 * (x_axis[-2] + x_axis[-1]), 0.5 * (x_axis[0] + x_axis[1]), 0.7 * x_axis[-1]])
    y = np.array([0.5 * (y_axis[-2] + y_axis[-1]), -0.4 * y_axis[-1], 0.5 * (y_axis[0] + y_axis[1]), 0.9 * y_axis[-1]])
    assert not np.any(curved_surface.outside(x, y))
    assert np.allclose(curved_surface(x, y), curved(x, y), rtol=1e-10, atol=0.0)


# EXTENSION

def test_extension_secant(curved_surface):
    x_axis, y_axis = curved_surface.x, curved_surface.y
    step_x, step_y = x_axis[1] - x_axis[0], y_axis[1] - y_axis[0]
    x_edge, y_edge = x_axis[-1], y_axis[0]
    x_far, y_far = 7.5 * SIGMA_X, -7.0 * SIGMA_Y
    y_inside, x_inside = 0.37 * y_axis[-1], -0.61 * x_axis[-1]

    def slope_x(y):
        return (curved(x_axis[-1], y) - curved(x_axis[-2], y)) / step_x

    def slope_y(x):
        return (curved(x, y_axis[1]) - curved(x, y_axis[0])) / step_y

    beyond_x = curved(x_edge, y_inside) + slope_x(y_inside) * (x_far - x_edge)
    beyond_y = curved(x_inside, y_edge) + slope_y(x_inside) * (y_far - y_edge)
    corner = curved(x_edge, y_edge) + slope_x(y_edge) * (x_far - x_edge) + slope_y(x_edge) * (y_far - y_edge)

    x = np.array([x_far, x_inside, x_far])
    y = np.array([y_inside, y_far, y_far])
    expected = np.array([beyond_x, beyond_y, corner])
    assert np.all(curved_surface.outside(x, y))
    assert np.allclose(curved_surface(x, y), expected, rtol=1e-10, atol=0.0)

    x_sorted, y_sorted = np.sort(x), np.sort(y)
    pointwise = curved_surface(x_sorted[:, None], y_sorted[None, :])
    assert np.allclose(curved_surface.grid(x_sorted, y_sorted), pointwise, rtol=1e-12, atol=0.0)


# CLOSED-FORM GAUSSIAN

@pytest.mark.parametrize("probability", [0.1, 1e-9, 1e-10])
def test_failure_probability_closed_form(linear, probability):
    sigma = np.hypot(SLOPE_X * SIGMA_X, SLOPE_Y * SIGMA_Y)
    p, share = linear.failure_probability(D0 + sigma * norm.isf(probability))
    print(f"P {probability:.0e}: relative error {p / probability - 1:+.2e}, extension share {share:.3f}")
    assert p == pytest.approx(probability, rel=0.01)
    if probability <= 1e-9:
        assert share > 0.0


def test_mean_and_sigma_closed_form(linear):
    assert linear.mean == pytest.approx(D0, rel=1e-3)
    assert linear.sigma == pytest.approx(np.hypot(SLOPE_X * SIGMA_X, SLOPE_Y * SIGMA_Y), rel=1e-3)


def test_axes_swapped(linear):
    threshold = D0 + 60.0
    p, _ = linear.failure_probability(threshold)
    mirrored, _ = linear_distribution(SLOPE_Y, SLOPE_X, SIGMA_Y, SIGMA_X).failure_probability(threshold)
    sigmas_only, _ = linear_distribution(SLOPE_X, SLOPE_Y, SIGMA_Y, SIGMA_X).failure_probability(threshold)
    assert mirrored == pytest.approx(p, rel=1e-9)
    assert sigmas_only != pytest.approx(p, rel=0.1)


def test_cdf_and_pdf(linear):
    # The CDF is 1 - P, so steps of rounding size (1e-16) can appear where P is near one.
    assert np.all(np.diff(linear.cdf) >= -1e-12)
    assert linear.cdf[0] == pytest.approx(0.0, abs=1e-9)
    assert linear.cdf[-1] == pytest.approx(1.0, abs=1e-9)
    assert np.trapezoid(linear.pdf, linear.t_max) == pytest.approx(1.0, abs=1e-3)


# CDF AND PDF AGAINST SAMPLING

def test_cdf_between_sweep_points(sampled):
    result, draws = sampled
    t = result.t_max
    between = np.concatenate([t[:-1] + fraction * np.diff(t) for fraction in (0.25, 0.5, 0.8)])
    assert not np.any(np.isin(between, t))
    assert t[0] < between.min() < t[1] and t[-2] < between.max() < t[-1]

    exact = result.cdf_at(between)
    assert np.all(np.abs(exact - sampled_cdf(draws, between)) <= binomial_tolerance(exact))

    # first and last intervals, one point at a time
    for low, high in ((0, 1), (-2, -1)):
        middle = 0.5 * (t[low] + t[high])
        value = result.cdf_at(middle)
        assert isinstance(value, float)
        assert result.cdf[low] < value < result.cdf[high]
        assert abs(value - sampled_cdf(draws, middle)) <= binomial_tolerance(value)


def test_stored_cdf(sampled):
    result, draws = sampled
    assert np.all(np.abs(result.cdf - sampled_cdf(draws, result.t_max)) <= binomial_tolerance(result.cdf))

    exceedance, share = result.failure_probability(result.t_max)
    assert np.array_equal(result.exceedance, exceedance)
    assert np.array_equal(result.extension_share, share)
    assert np.array_equal(result.cdf, 1.0 - exceedance)


def test_pdf_integrates_to_the_cdf(sampled):
    result, _ = sampled
    t = result.t_max
    integrated = result.cdf[0] + cumulative_trapezoid(result.pdf, t, initial=0.0)

    # trapezoid error bound at the widest step, with the curvature of a Gaussian PDF of the same sigma
    curvature = norm.pdf(0.0) / result.sigma**3
    tolerance = (t[-1] - t[0]) * np.max(np.diff(t)) ** 2 / 12.0 * curvature
    print(f"trapezoid of the PDF: worst error {np.max(np.abs(integrated - result.cdf)):.2e}, bound {tolerance:.2e}")
    assert np.all(np.abs(integrated - result.cdf) <= tolerance)


def test_pdf_against_histogram(sampled):
    result, draws = sampled
    width = 0.25 * result.sigma
    for probability in (0.2, 0.35, 0.5, 0.65, 0.8):
        index = np.argmin(np.abs(result.cdf - probability))
        centre = result.t_max[index]
        share = sampled_cdf(draws, centre + width / 2) - sampled_cdf(draws, centre - width / 2)
        assert result.pdf[index] == pytest.approx(share / width, abs=binomial_tolerance(share) / width)


# SWEEP

def test_sweep_reaches_the_tail_probability(sampled, linear):
    for result in (sampled[0], linear):
        assert result.cdf[0] <= TAIL_PROBABILITY
        assert result.exceedance[-1] <= TAIL_PROBABILITY
        assert result.cdf[0] >= (1.0 - 1e-3) * TAIL_PROBABILITY
        assert result.exceedance[-1] >= (1.0 - 1e-3) * TAIL_PROBABILITY


def test_sweep_resolves_the_tails(sampled):
    result, _ = sampled
    t = result.t_max
    assert np.all(np.diff(t) > 0.0)
    assert np.all(np.isin(np.linspace(t[0], t[-1], SWEEP_POINTS), t))
    assert t.size == SWEEP_POINTS + TAIL_POINTS - 2

    def hits(values, probability):
        return np.count_nonzero((values <= probability) & (values >= (1.0 - 1e-3) * probability))

    for k in DECADES:
        assert hits(result.exceedance, 10.0 ** -k) == 1
        assert hits(result.cdf, 10.0 ** -k) == 1
    assert hits(result.cdf, 0.5) == 1


# QUANTILE

@pytest.mark.parametrize("side", ["slow", "fast"])
@pytest.mark.parametrize("probability", [1e-3, 1e-6, 1e-9])
def test_quantile_closed_form(linear, probability, side):
    sigma = np.hypot(SLOPE_X * SIGMA_X, SLOPE_Y * SIGMA_Y)
    t_max, share = linear.quantile(probability, side)
    if side == "slow":
        expected = D0 + sigma * norm.isf(probability)
        closed_form = norm.sf((t_max - D0) / sigma)
        integral, integral_share = linear.failure_probability(t_max)
        assert share == integral_share
    else:
        expected = D0 - sigma * norm.isf(probability)
        closed_form = norm.cdf((t_max - D0) / sigma)
        integral = linear.cdf_at(t_max)
    print(f"{side} {probability:.0e}: T_max {t_max:.4f} ps, closed form {expected:.4f} ps, share {share:.3g}")
    assert t_max == pytest.approx(expected, abs=1e-3 * sigma)
    assert closed_form == pytest.approx(probability, rel=0.01)
    assert (1.0 - 1e-3) * probability <= integral <= probability


@pytest.mark.parametrize("probability", [1e-3, 1e-6, 1e-9])
def test_quantile_sides(linear, probability):
    sigma = np.hypot(SLOPE_X * SIGMA_X, SLOPE_Y * SIGMA_Y)
    slow, slow_share = linear.quantile(probability, "slow")
    fast, fast_share = linear.quantile(probability, "fast")
    assert fast < D0 < slow
    assert slow - fast == pytest.approx(2.0 * sigma * norm.isf(probability), rel=1e-3)

    # the linear surface is odd about its centre, so both tails reach as far beyond the grid
    assert fast_share == pytest.approx(slow_share, rel=1e-3)
    if probability <= 1e-6:
        assert slow_share > 0.0


@pytest.mark.parametrize("side", ["slow", "fast"])
def test_quantiles_in_one_call(sampled, side):
    result, _ = sampled
    probabilities = [1e-9, 0.3, 1e-3]
    t_max, share = result.quantile(probabilities, side)
    for index, probability in enumerate(probabilities):
        assert (t_max[index], share[index]) == result.quantile(probability, side)


def test_quantile_search_sums_like_the_sweep(sampled):
    """The search must give the same bits as the sweep, or a sweep end could miss the tail by rounding."""
    region = sampled[0]._region
    t = sampled[0].t_max
    lower, upper = t[:-1], t[1:]
    owners, cells = region._candidates(lower, upper)
    for fraction in (0.0, 0.3, 0.5, 1.0):
        levels = lower + fraction * (upper - lower)
        assert np.array_equal(region._sliced(levels, owners, cells), region.exceedance(levels)[0])


def test_quantile_bracket_that_misses(linear):
    """Whole-cell bounds made wrong on purpose: the upper end fails its check and moves out to the range's end."""
    region = copy.copy(linear._region)
    region.high_suffix = np.zeros_like(region.high_suffix)
    probability = np.array([1e-3, 1e-3])
    fast = np.array([False, True])
    found = region.solve(probability, fast, "probability")
    exact = linear._region.solve(probability, fast, "probability")

    # twelve halvings of the whole range
    assert found == pytest.approx(exact, abs=(region.range[1] - region.range[0]) / 2**12)
    assert linear.failure_probability(found[0])[0] <= 1e-3
    assert linear.cdf_at(found[1]) <= 1e-3


# CONTOURS THAT TURN BACK

MIDPOINTS = 3000  # a side of the midpoint rule over plus and minus 8 sigma
TURNING_LIMIT = 0.01  # relative, as for the integral at 1e-9 on the closed-form case


@pytest.fixture(scope="module")
def turning(curved_surface):
    """The curved surface's distribution, and every midpoint of a fine rule through the same surface, sorted."""
    result = distribution(curved_surface, SIGMA_X, SIGMA_Y, INTEGRAL_SPAN_SIGMA, SWEEP_POINTS, TAIL_PROBABILITY)
    edges = np.linspace(-INTEGRAL_SPAN_SIGMA, INTEGRAL_SPAN_SIGMA, MIDPOINTS + 1)
    centres = 0.5 * (edges[:-1] + edges[1:])
    values = curved_surface.grid(centres * SIGMA_X, centres * SIGMA_Y).ravel()
    weights = norm.pdf(centres) * (edges[1] - edges[0])
    order = np.argsort(values)
    return result, values[order], np.cumsum(np.multiply.outer(weights, weights).ravel()[order])


# The outer Gauss-Legendre rule runs across the square-root kink where a contour
# turns back along the search axis, so the fast tail of this surface misses.
@pytest.mark.parametrize("side, probability", [
    ("slow", 1e-2), ("slow", 1e-4), ("fast", 1e-2), ("fast", 1e-3),
    pytest.param("fast", 1e-4, marks=pytest.mark.xfail(strict=True, reason="listed miss, 2.98 % low")),
])
def test_turning_contours_against_a_midpoint_rule(turning, side, probability):
    result, values, cumulative = turning
    if side == "fast":
        index = np.searchsorted(cumulative, probability)
        integral, reference = result.cdf_at(values[index]), cumulative[index]
    else:
        index = np.searchsorted(cumulative, cumulative[-1] - probability)
        integral, reference = result.failure_probability(values[index])[0], cumulative[-1] - cumulative[index]
    print(f"{side} {probability:g}: {integral / reference - 1:+.3%}")
    assert integral == pytest.approx(reference, rel=TURNING_LIMIT)


# LIMITS AND BAD INPUT

def test_grid_size_limits():
    with pytest.raises(ValueError, match="odd"):
        grid_axes(SIGMA_X, SIGMA_Y, 6, SPAN_SIGMA)
    with pytest.raises(ValueError, match="at least 5"):
        grid_axes(SIGMA_X, SIGMA_Y, 3, SPAN_SIGMA)
    for points in (5, 7):
        x, y = grid_axes(SIGMA_X, SIGMA_Y, points, SPAN_SIGMA)
        Surface(x, y, np.ones((points, points)))


def test_sweep_points_limit(curved_surface):
    with pytest.raises(ValueError, match="sweep_points"):
        distribution(curved_surface, SIGMA_X, SIGMA_Y, INTEGRAL_SPAN_SIGMA, 2, TAIL_PROBABILITY)
    result = distribution(curved_surface, SIGMA_X, SIGMA_Y, INTEGRAL_SPAN_SIGMA, 3, TAIL_PROBABILITY)
    assert result.cdf.size == 3 + TAIL_POINTS - 2


@pytest.mark.parametrize("tail_probability", [0.0, -1e-9, float("nan"), float("inf"), 0.5, 0.7, 1.0, None, True])
def test_bad_tail_probability(curved_surface, tail_probability):
    with pytest.raises(ValueError, match="tail_probability"):
        distribution(curved_surface, SIGMA_X, SIGMA_Y, INTEGRAL_SPAN_SIGMA, SWEEP_POINTS, tail_probability)


def test_tail_probability_limits(linear):
    surface = linear._region.surface
    wide = distribution(surface, SIGMA_X, SIGMA_Y, INTEGRAL_SPAN_SIGMA, SWEEP_POINTS, 0.49)
    assert wide.cdf[0] <= 0.49 and wide.exceedance[-1] <= 0.49

    # below every cell the CDF is what the integral leaves out, the least it can reach
    reach = linear.cdf_at(D0 - 1000.0)
    assert 0.0 < reach < 1e-12
    deep = distribution(surface, SIGMA_X, SIGMA_Y, INTEGRAL_SPAN_SIGMA, SWEEP_POINTS, 2.0 * reach)
    assert deep.cdf[0] <= 2.0 * reach
    with pytest.raises(ValueError, match="tail_probability .* out of reach"):
        distribution(surface, SIGMA_X, SIGMA_Y, INTEGRAL_SPAN_SIGMA, SWEEP_POINTS, 0.5 * reach)


@pytest.mark.parametrize("probability", [0.0, 1.0, float("nan"), -0.1, 1.5, None, True, "half", [0.1, 0.0]])
def test_quantile_bad_probability(linear, probability):
    with pytest.raises(ValueError, match="probability"):
        linear.quantile(probability, "slow")


@pytest.mark.parametrize("side", ["Slow", "left", "", None])
def test_quantile_bad_side(linear, side):
    with pytest.raises(ValueError, match="side"):
        linear.quantile(1e-3, side)


def test_quantile_reach(linear):
    reach = linear.cdf_at(D0 - 1000.0)
    t_max, _ = linear.quantile(2.0 * reach, "fast")
    assert linear.cdf_at(t_max) <= 2.0 * reach
    with pytest.raises(ValueError, match="out of reach on the fast side"):
        linear.quantile(0.5 * reach, "fast")

    t_max, _ = linear.quantile(1.0 - 2.0 * reach, "slow")
    assert linear.failure_probability(t_max)[0] <= 1.0 - 2.0 * reach
    with pytest.raises(ValueError, match="out of reach on the slow side"):
        linear.quantile(1.0 - 0.5 * reach, "slow")


@pytest.mark.parametrize("t_max", [float("nan"), float("inf"), [40.0, float("nan")], None])
def test_bad_t_max(linear, t_max):
    with pytest.raises(ValueError, match="t_max"):
        linear.cdf_at(t_max)
    with pytest.raises(ValueError, match="t_max"):
        linear.failure_probability(t_max)


def garbled_surface(case):
    x, y = grid_axes(SIGMA_X, SIGMA_Y, GRID_POINTS, SPAN_SIGMA)
    values = np.ones((GRID_POINTS, GRID_POINTS))
    if case == "nan value":
        values[2, 3] = np.nan
    elif case == "wrong shape":
        values = values[:, :-1]
    elif case == "not square":
        y = grid_axes(SIGMA_X, SIGMA_Y, GRID_POINTS + 2, SPAN_SIGMA)[1]
    elif case == "not uniform":
        x = x.copy()
        x[1] += 0.1 * (x[1] - x[0])
    elif case == "decreasing":
        x = x[::-1]
    Surface(x, y, values)


@pytest.mark.parametrize("case, message", [
    ("nan value", "NaN"),
    ("wrong shape", "shape"),
    ("not square", "square"),
    ("not uniform", "uniform"),
    ("decreasing", "increasing"),
])
def test_garbled_surface(case, message):
    with pytest.raises(ValueError, match=message):
        garbled_surface(case)


@pytest.mark.parametrize("sigma", [0.0, -0.01, float("nan"), None])
def test_bad_sigma(curved_surface, sigma):
    with pytest.raises(ValueError, match="sigma_y"):
        grid_axes(SIGMA_X, sigma, GRID_POINTS, SPAN_SIGMA)
    with pytest.raises(ValueError, match="sigma_x"):
        distribution(curved_surface, sigma, SIGMA_Y, INTEGRAL_SPAN_SIGMA, SWEEP_POINTS, TAIL_PROBABILITY)
