import math
import tracemalloc

import numpy as np
import pytest
from scipy.stats import binom, chi2, lognorm, norm, t

from irva import intervals
from irva.intervals import (Interval, coverage, joint_level, percentile_interval, proportion_interval,
                            resamples_needed, sigma_interval)

SIZE = 200  # Monte Carlo samples of one arc
SEED = 20261219
RESAMPLES = 4000

# COVERAGE CASE
SHAPE = 0.3  # lognormal, skewness 0.95, as a delay's right tail
TRUE_SIGMA = math.sqrt((math.exp(SHAPE**2) - 1.0) * math.exp(SHAPE**2))  # median 1, so mu = 0
COVERAGE_TRIALS = 2000
COVERAGE_RESAMPLES = 1000  # 25 in each tail at 95 %
COVERAGE_LEVEL = 0.95
COVERAGE_BAR = 0.93


def normal_sample(seed=SEED, size=SIZE):
    return norm(loc=40.0, scale=3.0).rvs(size=size, random_state=np.random.Generator(np.random.PCG64(seed)))


def skewed_sample(seed=SEED, size=SIZE):
    return lognorm(SHAPE).rvs(size=size, random_state=np.random.Generator(np.random.PCG64(seed)))


# COVERAGE

@pytest.fixture(scope="module")
def measured():
    case = lognorm(SHAPE)
    return {method.__name__: coverage(case, SIZE, COVERAGE_TRIALS, COVERAGE_LEVEL, COVERAGE_RESAMPLES, SEED, method)
            for method in (sigma_interval, percentile_interval)}


def test_coverage_on_a_skewed_case(measured, record_property):
    studentized = measured["sigma_interval"]
    percentile = measured["percentile_interval"]
    assert studentized.true_sigma == pytest.approx(TRUE_SIGMA, rel=1e-12)
    assert studentized.trials == percentile.trials == COVERAGE_TRIALS

    for name, result in (("studentized", studentized), ("percentile", percentile)):
        line = (f"{name} coverage {result.share:.4f} over {result.trials} trials at {COVERAGE_LEVEL}, n = {SIZE}, "
                f"lognormal shape {SHAPE} (true sigma below the interval {result.below}, above {result.above})")
        print(line)
        record_property(f"{name}_coverage", line)

    # The bar sits 0.02 below 0.95, four standard errors of a 2000-trial measurement, because the studentized
    # interval itself covers near 0.94 on this case. It stays above the 0.91 found for a percentile
    # bootstrap at n = 100.
    assert studentized.share >= COVERAGE_BAR
    assert studentized.share >= percentile.share


def test_coverage_counts_each_side():
    case = norm(loc=10.0, scale=2.0)

    def high(values, level, resamples, seed):
        return Interval("fixed", 2.0, 2.5, 3.0, level, resamples)

    def low(values, level, resamples, seed):
        return Interval("fixed", 2.0, 1.0, 1.5, level, resamples)

    def holding(values, level, resamples, seed):
        return Interval("fixed", 2.0, 2.0, 2.0, level, resamples)

    assert coverage(case, SIZE, 5, 0.95, 400, SEED, high) == intervals.Coverage(0.0, 0, 5, 0, 5, 2.0)
    assert coverage(case, SIZE, 5, 0.95, 400, SEED, low) == intervals.Coverage(0.0, 0, 0, 5, 5, 2.0)
    assert coverage(case, SIZE, 5, 0.95, 400, SEED, holding) == intervals.Coverage(1.0, 5, 0, 0, 5, 2.0)


def test_coverage_draws_are_seeded():
    first = coverage(lognorm(SHAPE), SIZE, 20, 0.95, 400, SEED)
    assert first == coverage(lognorm(SHAPE), SIZE, 20, 0.95, 400, SEED)
    assert first.inside + first.below + first.above == 20


@pytest.mark.parametrize("change, message", [
    ({"size": 19}, "size must be at least 20"),
    ({"trials": 0}, "trials must be at least 1"),
    ({"trials": 2.0}, "trials must be an integer"),
    ({"seed": None}, "seed must be"),
    ({"distribution": "lognorm"}, "frozen scipy.stats distribution"),
    ({"distribution": None}, "frozen scipy.stats distribution"),
    ({"distribution": t(2)}, "true sigma .* positive and finite, got inf"),
    ({"distribution": norm(scale=0.0)}, "true sigma .* positive and finite"),
])
def test_coverage_inputs_fail(change, message):
    arguments = {"distribution": lognorm(SHAPE), "size": SIZE, "trials": 3, "level": 0.95, "resamples": 400,
                 "seed": SEED} | change
    with pytest.raises(ValueError, match=message):
        coverage(**arguments)


# SIGMA INTERVAL

def test_normal_sample_against_the_chi_square_interval():
    values = normal_sample()
    found = sigma_interval(values, 0.95, RESAMPLES, SEED)
    sigma = np.std(values, ddof=1)
    assert sigma == pytest.approx(3.0, rel=0.15)
    assert found.sigma == sigma

    # exact for normal data, so the bootstrap must land near it
    lower = math.sqrt((SIZE - 1) * sigma**2 / chi2.ppf(0.975, SIZE - 1))
    upper = math.sqrt((SIZE - 1) * sigma**2 / chi2.ppf(0.025, SIZE - 1))
    assert found.lower == pytest.approx(lower, rel=0.03)
    assert found.upper == pytest.approx(upper, rel=0.03)
    assert found.lower < found.sigma < found.upper
    assert (found.method, found.level, found.resamples) == ("studentized", 0.95, RESAMPLES)


def test_percentile_interval_on_a_normal_sample():
    values = normal_sample()
    found = percentile_interval(values, 0.95, RESAMPLES, SEED)
    sigma = np.std(values, ddof=1)
    lower = math.sqrt((SIZE - 1) * sigma**2 / chi2.ppf(0.975, SIZE - 1))
    upper = math.sqrt((SIZE - 1) * sigma**2 / chi2.ppf(0.025, SIZE - 1))
    assert found.sigma == sigma
    assert found.lower == pytest.approx(lower, rel=0.03)
    assert found.upper == pytest.approx(upper, rel=0.03)
    assert found.method == "percentile"


def test_skewed_sample_is_wider_above():
    found = sigma_interval(skewed_sample(), 0.95, RESAMPLES, SEED)
    assert found.upper - found.sigma > found.sigma - found.lower > 0.0


def test_unit_does_not_move_the_interval():
    values = skewed_sample()
    picoseconds = sigma_interval(values, 0.95, RESAMPLES, SEED)
    seconds = sigma_interval(values * 1e-12, 0.95, RESAMPLES, SEED)
    for end in ("sigma", "lower", "upper"):
        assert getattr(seconds, end) == pytest.approx(getattr(picoseconds, end) * 1e-12, rel=1e-9)


def test_same_seed_gives_the_same_ends():
    values = skewed_sample()
    first = sigma_interval(values, 0.95, RESAMPLES, SEED)
    again = sigma_interval(values.copy(), 0.95, RESAMPLES, SEED)
    assert (again.lower, again.upper) == (first.lower, first.upper)
    assert sigma_interval(values, 0.95, RESAMPLES, np.random.SeedSequence(SEED)) == first

    other = sigma_interval(values, 0.95, RESAMPLES, SEED + 1)
    assert other.sigma == first.sigma
    assert other.lower != first.lower and other.upper != first.upper


def test_joint_interval_contains_the_plain_one():
    values = skewed_sample()
    level = joint_level(0.95, 68)
    resamples = resamples_needed(level)
    assert resamples == 27201
    joint = sigma_interval(values, level, resamples, SEED)
    plain = sigma_interval(values, 0.95, resamples, SEED)
    assert joint.lower < plain.lower < plain.sigma < plain.upper < joint.upper


def test_memory_of_a_hundred_thousand_resamples():
    values = skewed_sample()
    tracemalloc.start()
    try:
        sigma_interval(values, joint_level(0.95, 70), 100_000, SEED)
        peak = tracemalloc.get_traced_memory()[1]
    finally:
        tracemalloc.stop()
    assert peak < 100e6


# INPUT CHECKS

def test_fewest_values():
    values = skewed_sample(size=20)
    assert sigma_interval(values, 0.95, 400, SEED).sigma == np.std(values, ddof=1)
    with pytest.raises(ValueError, match="19 values given, at least 20 needed"):
        sigma_interval(values[:19], 0.95, 400, SEED)
    with pytest.raises(ValueError, match="19 values given, at least 20 needed"):
        percentile_interval(values[:19], 0.95, 400, SEED)


# The levels of 68 and 330 comparisons round to a double a hair above 1 - 0.05/m, so one more resample is needed.
@pytest.mark.parametrize("level, needed", [(0.95, 400), (joint_level(0.95, 16), 6400),
                                           (joint_level(0.95, 68), 27201), (joint_level(0.95, 330), 132001)])
def test_fewest_resamples(level, needed):
    values = skewed_sample()
    assert resamples_needed(level) == needed
    assert needed * (1.0 - level) / 2.0 >= 10.0 > (needed - 1) * (1.0 - level) / 2.0
    found = sigma_interval(values, level, needed, SEED)
    assert found.lower < found.sigma < found.upper
    with pytest.raises(ValueError, match=f"{needed - 1} resamples leave fewer than 10 in each tail .* {needed} needed"):
        sigma_interval(values, level, needed - 1, SEED)
    with pytest.raises(ValueError, match=f"{needed} needed"):
        percentile_interval(values, level, needed - 1, SEED)


@pytest.mark.parametrize("bad, shown", [(math.nan, "nan"), (math.inf, "inf"), (-math.inf, "-inf")])
def test_non_finite_value_fails(bad, shown):
    values = skewed_sample()
    values[7] = bad
    with pytest.raises(ValueError, match=rf"1 of 200 values are not finite, the first is values\[7\] = {shown}"):
        sigma_interval(values, 0.95, 400, SEED)


def test_equal_values_fail():
    with pytest.raises(ValueError, match="all 200 values equal 12.5, so sigma is zero"):
        sigma_interval(np.full(SIZE, 12.5), 0.95, 400, SEED)
    with pytest.raises(ValueError, match="all 200 values equal"):
        percentile_interval([3] * SIZE, 0.95, 400, SEED)


def test_one_differing_value_leaves_flat_resamples():
    values = [1.0] * 19 + [2.0]
    with pytest.raises(ValueError, match=r"\d+ of 400 resamples repeat a single value"):
        sigma_interval(values, 0.95, 400, SEED)


def test_outlier_on_two_levels_overflows():
    # Resamples that miss the outlier keep two levels in near equal shares, so their standard error is almost zero.
    values = [-1.0] * 100 + [1.0] * 99 + [1e6]
    with pytest.raises(ValueError, match="upper end overflows"):
        sigma_interval(values, 0.95, 400, SEED)


@pytest.mark.parametrize("values, message", [
    ("abc", "values must be numbers"),
    (None, "values must be numbers"),
    ([str(value) for value in range(SIZE)], "values must be numbers"),
    ([1.0] * (SIZE - 1) + [None], "values must be numbers"),
    ([True, False] * 100, "values must be numbers"),
    (np.ones((20, 10)), "one-dimensional"),
    (5.0, "one-dimensional"),
    ([[1.0, 2.0], [3.0]], "values must be a sequence of numbers"),
])
def test_garbled_values_fail(values, message):
    with pytest.raises(ValueError, match=message):
        sigma_interval(values, 0.95, 400, SEED)


@pytest.mark.parametrize("level, message", [
    (0.0, "strictly between 0 and 1"),
    (1.0, "strictly between 0 and 1"),
    (-0.5, "strictly between 0 and 1"),
    (math.nan, "strictly between 0 and 1"),
    ("0.95", "level must be a number"),
    (None, "level must be a number"),
    (True, "level must be a number"),
])
def test_bad_level_fails(level, message):
    with pytest.raises(ValueError, match=message):
        sigma_interval(skewed_sample(), level, 400, SEED)
    with pytest.raises(ValueError, match=message):
        resamples_needed(level)


@pytest.mark.parametrize("resamples, message", [
    (0, "resamples must be at least 1"),
    (-400, "resamples must be at least 1"),
    (400.0, "resamples must be an integer"),
    ("400", "resamples must be an integer"),
    (None, "resamples must be an integer"),
    (True, "resamples must be an integer"),
])
def test_bad_resamples_fail(resamples, message):
    with pytest.raises(ValueError, match=message):
        sigma_interval(skewed_sample(), 0.95, resamples, SEED)


@pytest.mark.parametrize("seed", [None, -1, 1.5, "1", True])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError, match="seed must be a non-negative integer or a numpy SeedSequence"):
        sigma_interval(skewed_sample(), 0.95, 400, seed)


# JOINT LEVEL

def test_joint_level():
    assert joint_level(0.95, 1) == 0.95
    assert joint_level(0.95, 16) == pytest.approx(1.0 - 0.05 / 16, rel=1e-15)
    assert joint_level(0.95, 68) == pytest.approx(0.999264705882353, rel=1e-14)
    assert joint_level(0.9, 4) == pytest.approx(0.975, rel=1e-15)


@pytest.mark.parametrize("confidence, comparisons, message", [
    (0.95, 0, "comparisons must be at least 1"),
    (0.95, -3, "comparisons must be at least 1"),
    (0.95, 68.0, "comparisons must be an integer"),
    (0.95, "68", "comparisons must be an integer"),
    (0.95, None, "comparisons must be an integer"),
    (0.95, True, "comparisons must be an integer"),
    (0.0, 68, "strictly between 0 and 1"),
    (1.0, 68, "strictly between 0 and 1"),
    (None, 68, "confidence must be a number"),
])
def test_bad_joint_level_fails(confidence, comparisons, message):
    with pytest.raises(ValueError, match=message):
        joint_level(confidence, comparisons)


# BINOMIAL PROPORTION

def test_proportion_ends_by_hand():
    none = proportion_interval(0, SIZE, 0.95)
    assert (none.lower, none.share) == (0.0, 0.0)
    assert none.upper == pytest.approx(1.0 - 0.025 ** (1.0 / SIZE), rel=1e-9)
    assert none.upper == pytest.approx(0.01827, abs=1e-5)

    every = proportion_interval(SIZE, SIZE, 0.95)
    assert (every.upper, every.share) == (1.0, 1.0)
    assert every.lower == pytest.approx(0.025 ** (1.0 / SIZE), rel=1e-9)

    # one success: 1 - (1 - p)^n = 0.025 at the lower end
    one = proportion_interval(1, SIZE, 0.95)
    assert one.lower == pytest.approx(1.0 - 0.975 ** (1.0 / SIZE), rel=1e-9)
    all_but_one = proportion_interval(SIZE - 1, SIZE, 0.95)
    assert all_but_one.upper == pytest.approx(0.975 ** (1.0 / SIZE), rel=1e-9)


@pytest.mark.parametrize("count", [3, 7, 150])
def test_proportion_ends_hold_the_binomial_tails(count):
    found = proportion_interval(count, SIZE, 0.9)
    assert found.lower < count / SIZE == found.share < found.upper
    assert binom.sf(count - 1, SIZE, found.lower) == pytest.approx(0.05, rel=1e-6)
    assert binom.cdf(count, SIZE, found.upper) == pytest.approx(0.05, rel=1e-6)
    assert (found.count, found.total, found.level) == (count, SIZE, 0.9)


@pytest.mark.parametrize("count, total, level, message", [
    (-1, SIZE, 0.95, "count must be at least 0"),
    (SIZE + 1, SIZE, 0.95, "count 201 exceeds total 200"),
    (0, 0, 0.95, "total must be at least 1"),
    (1.0, SIZE, 0.95, "count must be an integer"),
    (None, SIZE, 0.95, "count must be an integer"),
    (1, "200", 0.95, "total must be an integer"),
    (1, True, 0.95, "total must be an integer"),
    (1, SIZE, 0.0, "strictly between 0 and 1"),
    (1, SIZE, 1.0, "strictly between 0 and 1"),
    (1, SIZE, None, "level must be a number"),
])
def test_bad_proportion_fails(count, total, level, message):
    with pytest.raises(ValueError, match=message):
        proportion_interval(count, total, level)


# COVERAGE AT THE JOINT LEVEL

JOINT_COMPARISONS = 16  # the CI run's m
JOINT_TRIALS = 2000


@pytest.mark.xfail(strict=True, reason="miss:joint-interval-coverage: the studentized interval misses about 2.4 "
                                       "times as often as its level allows on a skewed case")
def test_coverage_at_the_joint_level(record_property):
    level = joint_level(0.95, JOINT_COMPARISONS)
    result = coverage(lognorm(SHAPE), SIZE, JOINT_TRIALS, level, resamples_needed(level), SEED + 1)
    missed = 1.0 - result.share
    allowed = 1.0 - level
    spread = math.sqrt(allowed * (1.0 - allowed) / JOINT_TRIALS)
    print(f"joint level {100 * level:.4f} % (m = {JOINT_COMPARISONS}): {result.trials - result.inside} of "
          f"{result.trials} trials miss ({100 * missed:.2f} %, {result.below} below, {result.above} above), "
          f"{100 * allowed:.3f} % allowed")
    record_property("joint_miss_share", missed)
    assert missed <= allowed + 2.0 * spread
