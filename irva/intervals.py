import math
from dataclasses import dataclass
from numbers import Integral, Real

import numpy as np
from scipy.stats import beta

MINIMUM_VALUES = 20
TAIL_RESAMPLES = 10  # least resamples beyond each end
CHUNK_VALUES = 50_000  # resampled values held at once, small enough to stay in cache


@dataclass(frozen=True)
class Interval:
    method: str
    sigma: float  # sample sigma, ddof=1
    lower: float
    upper: float
    level: float
    resamples: int


@dataclass(frozen=True)
class Proportion:
    count: int
    total: int
    share: float
    lower: float
    upper: float
    level: float


@dataclass(frozen=True)
class Coverage:
    share: float  # of trials whose interval holds the true sigma
    inside: int
    below: int  # true sigma below the lower end
    above: int  # true sigma above the upper end
    trials: int
    true_sigma: float


# INPUT CHECKS

def _values(values):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"values must be a sequence of numbers ({error})") from None
    if array.dtype.kind not in "iuf":
        raise ValueError(f"values must be numbers, got {array.dtype} from {type(values).__name__}")
    if array.ndim != 1:
        raise ValueError(f"values must be one-dimensional, got shape {array.shape}")
    if array.size < MINIMUM_VALUES:
        raise ValueError(f"{array.size} values given, at least {MINIMUM_VALUES} needed")

    array = array.astype(float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{bad.size} of {array.size} values are not finite, the first is values[{bad[0]}] = "
                         f"{array[bad[0]]}")
    if np.all(array == array[0]):
        raise ValueError(f"all {array.size} values equal {array[0]:.9g}, so sigma is zero and has no interval")
    return array


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    return float(value)


def _fraction(name, value):
    number = _number(name, value)
    if not 0.0 < number < 1.0:
        raise ValueError(f"{name} must lie strictly between 0 and 1, got {value!r}")
    return number


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _seed(value):
    # PCG64(None) would seed from the operating system, so the interval would change from run to run
    if isinstance(value, np.random.SeedSequence):
        return value
    if isinstance(value, bool) or not isinstance(value, Integral) or value < 0:
        raise ValueError(f"seed must be a non-negative integer or a numpy SeedSequence, got {value!r}")
    return int(value)


def resamples_needed(level):
    """Least resamples that put TAIL_RESAMPLES in each tail at this two-sided level."""
    tail = (1.0 - _fraction("level", level)) / 2.0
    return math.ceil(TAIL_RESAMPLES / tail)


def _resamples(resamples, level):
    count = _count("resamples", resamples, 1)
    needed = resamples_needed(level)
    if count < needed:
        raise ValueError(f"{count} resamples leave fewer than {TAIL_RESAMPLES} in each tail at level {level!r}, "
                         f"{needed} needed")
    return count


# BOOTSTRAP

def _moments(sample):
    """Sample variance along the last axis, and the estimated variance of that variance."""
    size = sample.shape[-1]

    # Take each row's first value off before its mean, so that a row of one repeated value has a variance of
    # exactly zero instead of rounding noise.
    deviation = sample - sample[..., :1]
    deviation -= deviation.mean(axis=-1, keepdims=True)
    square = deviation * deviation
    variance = square.sum(axis=-1) / (size - 1)
    fourth = (square * square).sum(axis=-1) / size
    spread = (fourth - variance * variance * (size - 3) / (size - 1)) / size
    return variance, spread


def _bootstrap(standard, resamples, seed):
    generator = np.random.Generator(np.random.PCG64(seed))
    size = standard.size
    rows = max(1, CHUNK_VALUES // size)
    variance = np.empty(resamples)
    spread = np.empty(resamples)
    for start in range(0, resamples, rows):
        stop = min(start + rows, resamples)
        picks = generator.integers(0, size, size=(stop - start, size))
        variance[start:stop], spread[start:stop] = _moments(standard[picks])
    return variance, spread


def _prepare(values, level, resamples, seed):
    array = _values(values)
    level = _fraction("level", level)
    resamples = _resamples(resamples, level)
    seed = _seed(seed)

    # Resample the standardised values so that every moment is near 1 whatever the unit of the delays.
    sigma = float(np.std(array, ddof=1))
    standard = (array - array.mean()) / sigma
    return sigma, standard, level, resamples, seed


def sigma_interval(values, level, resamples, seed):
    """Sample sigma and its two-sided studentized bootstrap interval.

    The statistic is the log of the variance over its standard error, which comes from the fourth moment,
    and each tail holds (1 - level)/2 of the resamples. BCa is not used for two reasons. On a lognormal of
    shape 0.3 at 200 values it covered 0.923 at 95 %, against 0.937 here (10,000 trials each). At the joint
    level of a run its acceleration moves the upper end to tail probabilities of 1e-6 and below, so no
    practical resample count reaches it.
    """
    sigma, standard, level, resamples, seed = _prepare(values, level, resamples, seed)
    variance, spread = _bootstrap(standard, resamples, seed)

    flat = np.count_nonzero(variance <= 0.0)
    if flat:
        raise ValueError(f"{flat} of {resamples} resamples repeat a single value, so their standard error is zero "
                         f"and the studentized interval is undefined")

    sample_variance, sample_spread = _moments(standard)
    log_variance = math.log(sample_variance)
    error = math.sqrt(sample_spread) / sample_variance
    studentized = (np.log(variance) - log_variance) / (np.sqrt(spread) / variance)

    tail = (1.0 - level) / 2.0
    low, high = np.quantile(studentized, [tail, 1.0 - tail])
    with np.errstate(over="ignore"):
        lower, upper = sigma * np.exp(0.5 * (log_variance - np.array([high, low]) * error))
    if not np.isfinite(upper):
        raise ValueError(f"upper end overflows, the studentized resamples reach {low:.3g} at the lower tail")
    return Interval("studentized", sigma, float(lower), float(upper), level, resamples)


def percentile_interval(values, level, resamples, seed):
    """Sample sigma and the plain percentile bootstrap interval, on the same resamples as sigma_interval."""
    sigma, standard, level, resamples, seed = _prepare(values, level, resamples, seed)
    variance, _ = _bootstrap(standard, resamples, seed)

    tail = (1.0 - level) / 2.0
    low, high = np.quantile(np.sqrt(variance), [tail, 1.0 - tail])
    return Interval("percentile", sigma, sigma * float(low), sigma * float(high), level, resamples)


def joint_level(confidence, comparisons):
    """Level of each of the run's comparisons, so that all of them hold at the given confidence."""
    confidence = _fraction("confidence", confidence)
    comparisons = _count("comparisons", comparisons, 1)
    return 1.0 - (1.0 - confidence) / comparisons


# BINOMIAL PROPORTION

def proportion_interval(count, total, level):
    """Exact (Clopper-Pearson) two-sided interval of count out of total."""
    total = _count("total", total, 1)
    count = _count("count", count, 0)
    if count > total:
        raise ValueError(f"count {count} exceeds total {total}")
    level = _fraction("level", level)

    tail = (1.0 - level) / 2.0
    lower = 0.0 if count == 0 else float(beta.ppf(tail, count, total - count + 1))
    upper = 1.0 if count == total else float(beta.ppf(1.0 - tail, count + 1, total - count))
    return Proportion(count, total, count / total, lower, upper, level)


# COVERAGE

def coverage(distribution, size, trials, level, resamples, seed, method=sigma_interval):
    """Share of seeded trials whose interval holds the true sigma of a frozen scipy.stats distribution.

    Every trial draws its sample and its resamples from its own child of SeedSequence(seed), so two
    methods measured with the same arguments see the same samples and the same resamples.
    """
    size = _count("size", size, MINIMUM_VALUES)
    trials = _count("trials", trials, 1)
    seed = _seed(seed)
    try:
        true_sigma = float(distribution.std())
    except (AttributeError, TypeError, ValueError) as error:
        raise ValueError(f"distribution must be a frozen scipy.stats distribution ({error})") from None
    if not math.isfinite(true_sigma) or true_sigma <= 0.0:
        raise ValueError(f"true sigma of the distribution must be positive and finite, got {true_sigma}")

    root = seed if isinstance(seed, np.random.SeedSequence) else np.random.SeedSequence(seed)
    below = above = 0
    for child in root.spawn(trials):
        draw, resampling = child.spawn(2)
        sample = distribution.rvs(size=size, random_state=np.random.Generator(np.random.PCG64(draw)))
        interval = method(sample, level, resamples, resampling)
        if true_sigma < interval.lower:
            below += 1
        elif true_sigma > interval.upper:
            above += 1
    inside = trials - below - above
    return Coverage(inside / trials, inside, below, above, trials, true_sigma)
