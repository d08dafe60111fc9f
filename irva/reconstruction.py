import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RectBivariateSpline

# QUADRATURE SETTINGS
PANEL_SIGMA = 0.5  # outer panel width, in sigma
PANEL_ORDER = 8  # Gauss-Legendre nodes per outer panel
CELL_SIGMA = 0.05  # crossing search step, in sigma
CELL_ORDER = 4  # Gauss-Legendre nodes per search cell
BISECTION_STEPS = 14  # on each crossing, before the final secant
QUANTILE_STEPS = 12  # on each quantile, from the whole-cell bracket
DECADES = [10.0 ** -k for k in range(1, 17)]  # tail points of the sweep, down to the tail probability
UNIFORM_TOLERANCE = 1e-6  # relative to the grid step


# INPUT CHECKS

def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0.0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _count(name, value, minimum, odd=False):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    if odd and value % 2 == 0:
        raise ValueError(f"{name} must be odd, got {value}")
    return int(value)


def _probability(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not 0.0 < number < 1.0:
        raise ValueError(f"{name} must lie strictly between 0 and 1, got {value!r}")
    return number


def _thresholds(name, value):
    try:
        values = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numbers, got {value!r}") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return values


def _side(value):
    if value not in ("slow", "fast"):
        raise ValueError(f"side must be 'slow' or 'fast', got {value!r}")
    return value == "fast"


def _axis(name, axis):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1:
        raise ValueError(f"{name} axis must be one-dimensional, got shape {axis.shape}")
    _count(f"{name} axis length", axis.size, 5, odd=True)
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} axis contains NaN or infinite values")

    step = np.diff(axis)
    if np.any(step <= 0.0):
        raise ValueError(f"{name} axis must be strictly increasing")
    if np.max(np.abs(step - step.mean())) > UNIFORM_TOLERANCE * step.mean():
        raise ValueError(f"{name} axis is not uniform (steps from {step.min():.6g} to {step.max():.6g} V)")
    if abs(axis[axis.size // 2]) > UNIFORM_TOLERANCE * step.mean():
        raise ValueError(f"{name} axis must be centred on zero, middle node is {axis[axis.size // 2]:.6g} V")
    return axis


def grid_axes(sigma_x, sigma_y, grid_points, span_sigma):
    sigma_x = _positive("sigma_x", sigma_x)
    sigma_y = _positive("sigma_y", sigma_y)
    grid_points = _count("grid_points", grid_points, 5, odd=True)
    span_sigma = _positive("span_sigma", span_sigma)

    unit = np.linspace(-span_sigma, span_sigma, grid_points)
    return unit * sigma_x, unit * sigma_y


# PROBABILITY DENSITY

def gaussian(x, y, sigma_x, sigma_y):
    exponent = x**2 / (2.0 * sigma_x**2) + y**2 / (2.0 * sigma_y**2)
    return np.exp(-exponent) / (2.0 * np.pi * sigma_x * sigma_y)


# SURFACE

class Surface:
    def __init__(self, x, y, values):
        self.x = _axis("x", x)
        self.y = _axis("y", y)
        if self.x.size != self.y.size:
            raise ValueError(f"grid is not square: {self.x.size} x points and {self.y.size} y points")

        values = np.asarray(values, dtype=float)
        if values.shape != (self.x.size, self.y.size):
            raise ValueError(f"values have shape {values.shape}, expected {(self.x.size, self.y.size)}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"values contain {np.count_nonzero(~np.isfinite(values))} NaN or infinite entries")
        self.values = values

        self._spline = RectBivariateSpline(self.x, self.y, values, kx=3, ky=3, s=0)
        self._step_x = self.x[1] - self.x[0]
        self._step_y = self.y[1] - self.y[0]

    def outside(self, x, y):
        x, y = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(y, dtype=float))
        return (x < self.x[0]) | (x > self.x[-1]) | (y < self.y[0]) | (y > self.y[-1])

    def __call__(self, x, y):
        x, y = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(y, dtype=float))
        x_clamped = np.clip(x, self.x[0], self.x[-1])
        y_clamped = np.clip(y, self.y[0], self.y[-1])
        result = self._spline.ev(x_clamped, y_clamped)

        # linear extension beyond the grid box
        beyond_x = x != x_clamped
        if np.any(beyond_x):
            lines = self._edge_lines(self.x, x_clamped[beyond_x])
            inner = self._spline.ev(lines[0], y_clamped[beyond_x])
            outer = self._spline.ev(lines[1], y_clamped[beyond_x])
            slope = (outer - inner) / (lines[1] - lines[0])
            result[beyond_x] += slope * (x[beyond_x] - x_clamped[beyond_x])

        beyond_y = y != y_clamped
        if np.any(beyond_y):
            lines = self._edge_lines(self.y, y_clamped[beyond_y])
            inner = self._spline.ev(x_clamped[beyond_y], lines[0])
            outer = self._spline.ev(x_clamped[beyond_y], lines[1])
            slope = (outer - inner) / (lines[1] - lines[0])
            result[beyond_y] += slope * (y[beyond_y] - y_clamped[beyond_y])
        return result

    def grid(self, x, y):
        """Evaluate on every pair of x and y. Both must be increasing."""
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if np.any(np.diff(x) < 0.0) or np.any(np.diff(y) < 0.0):
            raise ValueError("grid evaluation needs increasing x and y")
        x_clamped = np.clip(x, self.x[0], self.x[-1])
        y_clamped = np.clip(y, self.y[0], self.y[-1])
        result = self._spline(x_clamped, y_clamped)

        edges_x = self._spline(self.x[[0, 1, -2, -1]], y_clamped)
        slope_low = (edges_x[1] - edges_x[0]) / self._step_x
        slope_high = (edges_x[3] - edges_x[2]) / self._step_x
        offset = x - x_clamped
        result += np.where(offset[:, None] < 0.0, slope_low, slope_high) * offset[:, None]

        edges_y = self._spline(x_clamped, self.y[[0, 1, -2, -1]])
        slope_low = (edges_y[:, 1] - edges_y[:, 0]) / self._step_y
        slope_high = (edges_y[:, 3] - edges_y[:, 2]) / self._step_y
        offset = y - y_clamped
        result += np.where(offset[None, :] < 0.0, slope_low[:, None], slope_high[:, None]) * offset[None, :]
        return result

    @staticmethod
    def _edge_lines(axis, clamped):
        high = clamped >= axis[-1]
        return np.where(high, axis[-2], axis[1]), np.where(high, axis[-1], axis[0])


# QUADRATURE GRIDS

CELL_NODES, CELL_WEIGHTS = np.polynomial.legendre.leggauss(CELL_ORDER)


def _breakpoints(axis, limit, width):
    knots = axis[(axis > -limit) & (axis < limit)]
    edges = np.concatenate(([-limit], knots, [limit]))
    pieces = [np.linspace(low, high, math.ceil((high - low) / width - 1e-9) + 1)[:-1]
              for low, high in zip(edges[:-1], edges[1:])]
    return np.concatenate(pieces + [[limit]])


def _legendre(edges, order):
    unit_nodes, unit_weights = np.polynomial.legendre.leggauss(order)
    half = 0.5 * np.diff(edges)
    centre = 0.5 * (edges[:-1] + edges[1:])
    nodes = centre[:, None] + half[:, None] * unit_nodes
    weights = half[:, None] * unit_weights
    return nodes.ravel(), weights.ravel()


# EXCEEDANCE REGION

class _Region:
    # Outer axis u carries Gauss-Legendre nodes, inner axis v carries the
    # crossing search. Crossings are searched along the axis with the larger
    # sensitivity in sigma units, so the outer integrand stays smooth.

    def __init__(self, surface, sigma_x, sigma_y, span_sigma):
        sensitivity_x = sigma_x * np.mean(np.abs(np.diff(surface.values, axis=0))) / surface._step_x
        sensitivity_y = sigma_y * np.mean(np.abs(np.diff(surface.values, axis=1))) / surface._step_y
        self.inner_is_x = sensitivity_x > sensitivity_y
        self.surface = surface
        self.sigma_x = sigma_x
        self.sigma_y = sigma_y

        if self.inner_is_x:
            axis_u, sigma_u, axis_v, sigma_v = surface.y, sigma_y, surface.x, sigma_x
        else:
            axis_u, sigma_u, axis_v, sigma_v = surface.x, sigma_x, surface.y, sigma_y

        # outer nodes
        limit_u = span_sigma * sigma_u
        self.u, self.weight_u = _legendre(_breakpoints(axis_u, limit_u, PANEL_SIGMA * sigma_u), PANEL_ORDER)
        outside_u = (self.u < axis_u[0]) | (self.u > axis_u[-1])

        # search cells, each sampled at four equally spaced points
        limit_v = span_sigma * sigma_v
        self.v = _breakpoints(axis_v, limit_v, CELL_SIGMA * sigma_v)
        thirds = self.v[:-1, None] + np.diff(self.v)[:, None] * np.array([0.0, 1.0, 2.0]) / 3.0
        fine = np.append(thirds.ravel(), self.v[-1])
        samples = self._surface_grid(self.u, fine)
        self.ends = samples[:, ::3]
        self.thirds = (samples[:, 1::3], samples[:, 2::3])

        # the density splits into a factor of u, with the outer weight, and one of v
        self.row_weight = self.weight_u * gaussian(self.u, 0.0, sigma_u, sigma_v)
        self.inner_scale = -0.5 / sigma_v**2

        # full-cell probabilities
        cell_nodes, cell_weights = _legendre(self.v, CELL_ORDER)
        density = self._density(self.u[:, None], cell_nodes[None, :])
        cell_mass = (density * cell_weights).reshape(self.u.size, -1, CELL_ORDER).sum(axis=2)
        cell_mass *= self.weight_u[:, None]
        middle = 0.5 * (self.v[:-1] + self.v[1:])
        outside_v = (middle < axis_v[0]) | (middle > axis_v[-1])
        self.cell_outside = outside_u[:, None] | outside_v[None, :]

        # suffix sums over cells sorted by their lower and by their upper end value
        self.low = np.minimum(self.ends[:, :-1], self.ends[:, 1:])
        self.high = np.maximum(self.ends[:, :-1], self.ends[:, 1:])
        self.samples_flat = tuple(np.ascontiguousarray(part).ravel() for part in
                                  (self.ends[:, :-1], self.thirds[0], self.thirds[1], self.ends[:, 1:]))
        self.low_flat = self.low.ravel()
        self.high_flat = self.high.ravel()
        self.mass = cell_mass.ravel()
        self.outside_flat = self.cell_outside.ravel()
        self.low_order = np.argsort(self.low_flat)
        self.low_sorted = self.low_flat[self.low_order]
        self.suffix = _suffix(self.mass[self.low_order])
        self.suffix_outside = _suffix((self.mass * self.outside_flat)[self.low_order])
        high_order = np.argsort(self.high_flat)
        self.high_sorted = self.high_flat[high_order]
        self.high_suffix = _suffix(self.mass[high_order])
        self.widest = float(np.max(self.high - self.low))

        edges_u = self._surface_grid(np.array([-limit_u, limit_u]), self.v)
        self.range = (min(samples.min(), edges_u.min()), max(samples.max(), edges_u.max()))

    def _surface_grid(self, u, v):
        if self.inner_is_x:
            return self.surface.grid(v, u).T
        return self.surface.grid(u, v)

    def _density(self, u, v):
        if self.inner_is_x:
            return gaussian(v, u, self.sigma_x, self.sigma_y)
        return gaussian(u, v, self.sigma_x, self.sigma_y)

    def exceedance(self, thresholds):
        thresholds = np.asarray(thresholds, dtype=float)

        # cells with one crossing, paired with every threshold in [low, high)
        order = np.argsort(thresholds)
        ranked = thresholds[order]
        first = np.searchsorted(ranked, self.low_flat, side="left")
        count = np.searchsorted(ranked, self.high_flat, side="left") - first
        cells = np.repeat(np.arange(count.size), count)
        offset = np.arange(cells.size) - np.repeat(np.cumsum(count) - count, count)
        owners = order[np.repeat(first, count) + offset]
        return self._sum(thresholds, owners, cells)

    def _sum(self, thresholds, owners, cells, with_outside=True):
        # The quantile search calls this with its own crossing pairs, in the same
        # order (cell index within each threshold), so both give the same bits.
        position = np.searchsorted(self.low_sorted, thresholds, side="right")
        total = self.suffix[position]
        outside = self.suffix_outside[position] if with_outside else None
        if cells.size == 0:
            return total, outside

        mass = self._crossing_mass(cells, thresholds[owners])
        total = total + np.bincount(owners, weights=mass, minlength=thresholds.size)
        if with_outside:
            outside = outside + np.bincount(owners, weights=mass * self.outside_flat[cells], minlength=thresholds.size)
        return total, outside

    def _crossing_mass(self, flat, level):
        rows, cells = np.divmod(flat, self.low.shape[1])
        start = self.samples_flat[0][flat] - level
        first = self.samples_flat[1][flat] - level
        second = self.samples_flat[2][flat] - level
        stop = self.samples_flat[3][flat] - level
        fraction = _cubic_root(start, first, second, stop)

        low_edge = self.v[cells]
        high_edge = self.v[cells + 1]
        root = low_edge + fraction * (high_edge - low_edge)
        left_above = start > 0.0
        lower = np.where(left_above, low_edge, root)
        upper = np.where(left_above, root, high_edge)

        # nodes run along the first axis, so the sum adds whole rows in a fixed order
        half = 0.5 * (upper - lower)
        nodes = 0.5 * (upper + lower) + half * CELL_NODES[:, None]
        inner = np.exp(nodes**2 * self.inner_scale)
        return self.row_weight[rows] * half * np.sum(inner * CELL_WEIGHTS[:, None], axis=0)

    def _sliced(self, levels, owners, cells):
        level = levels[owners]
        crossing = (self.low_flat[cells] <= level) & (level < self.high_flat[cells])
        return self._sum(levels, owners[crossing], cells[crossing], with_outside=False)[0]

    def _candidates(self, lower, upper):
        # every cell that can cross a level in [lower, upper], in cell order for each level
        begin = np.searchsorted(self.low_sorted, lower - self.widest, side="left")
        end = np.searchsorted(self.low_sorted, upper, side="right")
        count = end - begin
        owners = np.repeat(np.arange(lower.size), count)
        offset = np.arange(owners.size) - np.repeat(np.cumsum(count) - count, count)
        cells = self.low_order[np.repeat(begin, count) + offset]
        keep = self.high_flat[cells] > lower[owners]
        owners, cells = owners[keep], cells[keep]
        order = np.lexsort((cells, owners))
        return owners[order], cells[order]

    def solve(self, probability, fast, name):
        """T_max where P[T > T_max] (slow) or the CDF (fast) equals each probability.

        Bisection keeps one end of each bracket on either side of the answer and
        returns the end on the probability's own side, so P or the CDF there never
        exceeds the probability asked for.
        """
        probability = np.asarray(probability, dtype=float)
        fast = np.asarray(fast, dtype=bool)
        # the integral's total falls short of one by the mass beyond its span and its own error
        total = self.suffix[0]
        for index in np.flatnonzero(np.where(fast, probability < 1.0 - total, probability >= total)):
            if fast[index]:
                raise ValueError(f"{name} {probability[index]:.6g} is out of reach on the fast side, "
                                 f"where the integral's CDF starts at {1.0 - total:.3g}")
            raise ValueError(f"{name} {float(probability[index])!r} is out of reach on the slow side, "
                             f"where the integral's P[T > T_max] is at most {float(total)!r}")

        def low_side(above):
            return np.where(fast, 1.0 - above <= probability, above > probability)

        # bracket from whole cells, those entirely above t bounding P from below
        # and those not entirely below bounding it from above
        slow_index = np.searchsorted(-self.suffix, -probability, side="left") - 1
        fast_index = np.searchsorted(1.0 - self.suffix, probability, side="right") - 1
        index = np.where(fast, fast_index, slow_index)
        lower = np.nextafter(self.low_sorted[index], -np.inf)
        slow_index = np.searchsorted(-self.high_suffix, -probability, side="left")
        fast_index = np.searchsorted(1.0 - self.high_suffix, probability, side="right")
        index = np.where(fast, fast_index, slow_index)
        upper = self.high_sorted[np.clip(index - 1, 0, None)]

        # The lower end holds exactly, because P there is the same suffix sum plus
        # crossing mass. The upper bound is a sum in another order over whole-cell
        # quadratures and can miss at rounding level, so an upper end that fails
        # moves out to where P is exactly zero.
        missed = low_side(self._sliced(upper, *self._candidates(upper, upper)))
        upper = np.where(missed, self.high_sorted[-1], upper)

        owners, cells = self._candidates(lower, upper)
        for _ in range(QUANTILE_STEPS):
            middle = 0.5 * (lower + upper)
            below = low_side(self._sliced(middle, owners, cells))
            lower = np.where(below, middle, lower)
            upper = np.where(below, upper, middle)

            keep = (self.low_flat[cells] <= upper[owners]) & (self.high_flat[cells] > lower[owners])
            owners, cells = owners[keep], cells[keep]
        return np.where(fast, lower, upper)


def _suffix(values):
    out = np.zeros(values.size + 1)
    np.cumsum(values[::-1], out=out[-2::-1])
    return out


def _cubic_root(start, first, second, stop):
    # The surface is a cubic along the search axis inside every cell because
    # cells never straddle a spline knot or the grid edge, so the cubic through
    # four samples is exact.
    delta_1 = first - start
    delta_2 = second - 2.0 * first + start
    delta_3 = stop - 3.0 * second + 3.0 * first - start

    half_2 = delta_2 / 2.0
    sixth_3 = delta_3 / 6.0

    def cubic(t):
        return start + t * (delta_1 + (t - 1.0) * (half_2 + (t - 2.0) * sixth_3))

    # bracket ends stay multiples of 3 / 2**BISECTION_STEPS, so low + width is exact
    low = np.zeros_like(start)
    width = 3.0
    low_sign = start > 0.0
    for _ in range(BISECTION_STEPS):
        width *= 0.5
        middle = low + width
        low = np.where((cubic(middle) > 0.0) == low_sign, middle, low)
    high = low + width

    value_low = cubic(low)
    value_high = cubic(high)
    span = value_high - value_low
    step = np.divide(-value_low, span, out=np.full_like(span, 0.5), where=span != 0.0)
    return (low + np.clip(step, 0.0, 1.0) * (high - low)) / 3.0


# DISTRIBUTION

@dataclass(frozen=True, eq=False)
class Distribution:
    mean: float  # ps
    sigma: float  # ps
    t_max: np.ndarray  # sweep of thresholds, ps
    cdf: np.ndarray
    pdf: np.ndarray  # per ps
    exceedance: np.ndarray  # P[T > t_max]
    extension_share: np.ndarray  # of the exceedance, from beyond the grid box
    _region: _Region = field(repr=False)

    def failure_probability(self, t_max):
        """Return P[T > t_max] and the share of it from beyond the grid box."""
        total, outside = self._region.exceedance(np.atleast_1d(_thresholds("t_max", t_max)))
        share = np.divide(outside, total, out=np.zeros_like(total), where=total > 0.0)
        if np.ndim(t_max) == 0:
            return float(total[0]), float(share[0])
        return total, share

    def cdf_at(self, t_max):
        """P[T <= t_max] from the integral itself."""
        above, _ = self._region.exceedance(np.atleast_1d(_thresholds("t_max", t_max)))
        cdf = 1.0 - above
        if np.ndim(t_max) == 0:
            return float(cdf[0])
        return cdf

    def quantile(self, probability, side):
        """T_max where P[T > T_max] (slow) or the CDF (fast) equals probability, with its extension share.

        The share is that of P[T > T_max] on the slow side and that of the CDF on
        the fast side. P or the CDF at the returned T_max never exceeds probability.
        Several probabilities in one call share one search.
        """
        fast = _side(side)
        probabilities = np.array([_probability("probability", value) for value in np.atleast_1d(probability)])
        t_max = self._region.solve(probabilities, np.full(probabilities.size, fast), "probability")

        above, outside = self._region.exceedance(t_max)
        if fast:
            outside = self._region.suffix_outside[0] - outside
            above = 1.0 - above
        share = np.divide(outside, above, out=np.zeros_like(above), where=above > 0.0)
        if np.ndim(probability) == 0:
            return float(t_max[0]), float(share[0])
        return t_max, share


def moments(surface, sigma_x, sigma_y, integral_span_sigma):
    sigma_x = _positive("sigma_x", sigma_x)
    sigma_y = _positive("sigma_y", sigma_y)
    integral_span_sigma = _positive("integral_span_sigma", integral_span_sigma)

    edges_x = _breakpoints(surface.x, integral_span_sigma * sigma_x, PANEL_SIGMA * sigma_x)
    edges_y = _breakpoints(surface.y, integral_span_sigma * sigma_y, PANEL_SIGMA * sigma_y)
    nodes_x, weights_x = _legendre(edges_x, PANEL_ORDER)
    nodes_y, weights_y = _legendre(edges_y, PANEL_ORDER)

    values = surface.grid(nodes_x, nodes_y)
    weights = weights_x[:, None] * weights_y[None, :] * gaussian(nodes_x[:, None], nodes_y[None, :], sigma_x, sigma_y)
    mean = float(np.sum(weights * values))
    sigma = math.sqrt(float(np.sum(weights * (values - mean) ** 2)))
    return mean, sigma


def distribution(surface, sigma_x, sigma_y, integral_span_sigma, sweep_points, tail_probability):
    sigma_x = _positive("sigma_x", sigma_x)
    sigma_y = _positive("sigma_y", sigma_y)
    integral_span_sigma = _positive("integral_span_sigma", integral_span_sigma)
    sweep_points = _count("sweep_points", sweep_points, 3)
    tail_probability = _probability("tail_probability", tail_probability)
    if tail_probability >= 0.5:
        raise ValueError(f"tail_probability must be below 0.5, got {tail_probability!r}")

    mean, sigma = moments(surface, sigma_x, sigma_y, integral_span_sigma)
    region = _Region(surface, sigma_x, sigma_y, integral_span_sigma)
    if not region.range[1] > region.range[0]:
        raise ValueError(f"surface is flat at {region.range[0]:.6g} ps, so it has no distribution")

    # tail points at every decade down to the tail probability, both sides, and the median
    levels = [level for level in DECADES if level > tail_probability] + [tail_probability]
    probability = np.array(levels + levels + [0.5])
    fast = np.repeat([False, True, True], [len(levels), len(levels), 1])
    tails = region.solve(probability, fast, "tail_probability")
    slow_end, fast_end = tails[len(levels) - 1], tails[2 * len(levels) - 1]

    # uniform sweep between the tail ends, joined with the tail points
    t_max = np.unique(np.concatenate((np.linspace(fast_end, slow_end, sweep_points), tails)))
    exceedance, outside = region.exceedance(t_max)
    share = np.divide(outside, exceedance, out=np.zeros_like(exceedance), where=exceedance > 0.0)
    cdf = 1.0 - exceedance

    # PDF by differencing the CDF, second order on the uneven sweep and one-sided at both ends
    pdf = np.gradient(cdf, t_max)
    return Distribution(mean, sigma, t_max, cdf, pdf, exceedance, share, region)
