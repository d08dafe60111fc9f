import numpy as np
import pytest
from scipy.stats import norm

from irva.reconstruction import Surface, distribution, grid_axes

SIGMA_X = 0.0144  # V
SIGMA_Y = 0.0102  # V
GRID_POINTS = 7
SPAN_SIGMA = 6.0
INTEGRAL_SPAN_SIGMA = 8.0
SWEEP_POINTS = 100

D0 = 40.0  # ps
SLOPE_X = 400.0  # ps/V
SLOPE_Y = -900.0  # ps/V


def curved(x, y):
    return 30.0 + 500.0 * x - 700.0 * y + 9000.0 * x * y + 20000.0 * x**2


def linear_distribution(slope_x, slope_y, sigma_x, sigma_y):
    x, y = grid_axes(sigma_x, sigma_y, GRID_POINTS, SPAN_SIGMA)
    surface = Surface(x, y, D0 + slope_x * x[:, None] + slope_y * y[None, :])
    return distribution(surface, sigma_x, sigma_y, INTEGRAL_SPAN_SIGMA, SWEEP_POINTS)


@pytest.fixture(scope="module")
def curved_surface():
    x, y = grid_axes(SIGMA_X, SIGMA_Y, GRID_POINTS, SPAN_SIGMA)
    return Surface(x, y, curved(x[:, None], y[None, :]))


@pytest.fixture(scope="module")
def linear():
    return linear_distribution(SLOPE_X, SLOPE_Y, SIGMA_X, SIGMA_Y)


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
        distribution(curved_surface, SIGMA_X, SIGMA_Y, INTEGRAL_SPAN_SIGMA, 2)
    assert distribution(curved_surface, SIGMA_X, SIGMA_Y, INTEGRAL_SPAN_SIGMA, 3).cdf.size == 3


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
        distribution(curved_surface, sigma, SIGMA_Y, INTEGRAL_SPAN_SIGMA, SWEEP_POINTS)
