"""Monte Carlo spread"""

import math

import numpy as np
import pytest
from scipy import optimize
from scipy import stats as scipy_stats

from bisdat import stats


def test_hand_calculation():
    print("five samples against moments worked by hand")
    result = stats.spread([1.0, 2.0, 3.0, 4.0, 10.0], 3.5)

    # Deviations -3 -2 -1 0 6: squares sum to 50, cubes to 180
    sigma = math.sqrt(50 / 4)
    g1 = (180 / 5) / (50 / 5) ** 1.5
    skewness = g1 * math.sqrt(5 * 4) / 3
    assert skewness == pytest.approx(1.2 * math.sqrt(2), rel=1e-12)
    assert result.count == 5
    assert result.mean == pytest.approx(4.0, rel=1e-12)
    assert result.mean_shift == pytest.approx(0.5, rel=1e-12)
    assert result.sigma == pytest.approx(sigma, rel=1e-12)
    assert result.skewness == pytest.approx(skewness, rel=1e-12)
    assert (result.lower_empirical, result.upper_empirical) == (1.0, 10.0)
    assert not result.lower_reached and not result.upper_reached

    # 1.2 sqrt(2) lies below 2 sqrt(6/5), so the tails are normal
    assert result.form == stats.NORMAL
    assert result.lower_tail == pytest.approx(4.0 - 3 * sigma, rel=1e-12)
    assert result.upper_tail == pytest.approx(4.0 + 3 * sigma, rel=1e-12)


def test_shifted_lognormal_sample():
    print("shifted log-normal sample with zero and negative values against its own quantiles")
    s = 0.5
    draws = np.random.default_rng(7).lognormal(0.0, s, 5000)
    shift = -np.sort(draws)[9]
    samples = draws + shift
    assert np.sum(samples == 0.0) == 1 and np.sum(samples < 0.0) == 9
    result = stats.spread(samples, float(np.median(samples)))

    # Over seeds 0 to 299 at this count the fitted tails missed those of the drawn distribution by
    # at most 0.17 sigma (lower) and 0.72 sigma (upper), the upper one following the scatter of
    # the sample skewness, so 0.25 and 1 sigma are allowed.
    w = math.exp(s * s)
    sigma = math.sqrt((w - 1) * w)
    assert result.form == stats.LOGNORMAL
    assert result.lower_tail == pytest.approx(shift + math.exp(-3 * s), abs=0.25 * sigma)
    assert result.upper_tail == pytest.approx(shift + math.exp(3 * s), abs=1.0 * sigma)
    assert result.lower_reached and result.upper_reached
    expected = np.quantile(samples, [stats.LOWER_PROBABILITY, stats.UPPER_PROBABILITY])
    assert (result.lower_empirical, result.upper_empirical) == tuple(expected)
    assert result.lower_normal == result.mean - 3 * result.sigma
    assert result.upper_normal == result.mean + 3 * result.sigma


def test_normal_sample():
    print("normal sample takes mean -/+ 3 sigma")
    result = stats.spread(np.random.default_rng(11).normal(0.2, 0.01, 2000), 0.2)
    assert abs(result.skewness) < stats.threshold(2000)
    assert result.form == stats.NORMAL
    assert result.lower_tail == result.mean - 3 * result.sigma
    assert result.upper_tail == result.mean + 3 * result.sigma


def test_negative_skew_falls_back():
    print("negative skew takes the normal form")
    result = stats.spread(-np.random.default_rng(13).lognormal(0.0, 0.5, 2000), -1.0)
    assert result.skewness < -1.0
    assert result.form == stats.NORMAL
    assert (result.lower_tail, result.upper_tail) == (result.lower_normal, result.upper_normal)


@pytest.mark.parametrize("s, scale, shift", [(0.05, 1.0, 0.0), (0.5, 0.3, -0.2), (1.5, 2.0, 5.0)])
def test_closed_form_against_scipy(s, scale, shift):
    print(f"closed form against scipy lognorm, s {s}, scale {scale}, shift {shift}")
    mean, variance, skewness = scipy_stats.lognorm.stats(s, loc=shift, scale=scale, moments="mvs")
    lower, upper = stats.lognormal_tails(float(mean), math.sqrt(variance), float(skewness))
    expected = scipy_stats.lognorm.ppf([stats.LOWER_PROBABILITY, stats.UPPER_PROBABILITY], s, shift, scale)
    assert lower == pytest.approx(expected[0], rel=1e-9, abs=1e-12)
    assert upper == pytest.approx(expected[1], rel=1e-9)


@pytest.mark.parametrize("count, reached", [(740, False), (741, True)])
def test_reached_count(count, reached):
    print(f"{count} samples: quantiles reached {reached}")
    assert stats.REACHED_COUNT == math.ceil(1 / stats.LOWER_PROBABILITY)
    samples = np.random.default_rng(17).normal(1.0, 0.1, count)
    result = stats.spread(samples, 1.0)
    assert result.lower_reached is reached and result.upper_reached is reached
    ordered = np.sort(samples)
    if reached:
        assert ordered[0] < result.lower_empirical < ordered[1]
        assert ordered[-2] < result.upper_empirical < ordered[-1]
    else:
        assert (result.lower_empirical, result.upper_empirical) == (ordered[0], ordered[-1])


def test_threshold_decision():
    print("skewness just below, at and just above 2 sqrt(6/N)")
    limit = stats.threshold(50)
    assert limit == 2 * math.sqrt(6 / 50)
    assert stats.tail_form(limit * (1 + 1e-12), 50) == stats.LOGNORMAL
    assert stats.tail_form(limit, 50) == stats.NORMAL
    assert stats.tail_form(limit * (1 - 1e-12), 50) == stats.NORMAL


def test_threshold_in_spread():
    print("samples whose skewness sits just either side of the threshold")
    base = list(np.linspace(-1.0, 1.0, 49))
    limit = stats.threshold(50)
    edge = optimize.brentq(lambda v: scipy_stats.skew(base + [v], bias=False) - limit, 1.0, 20.0, xtol=1e-14)
    above = stats.spread(base + [edge * (1 + 1e-6)], 0.0)
    below = stats.spread(base + [edge * (1 - 1e-6)], 0.0)
    assert above.skewness > limit and above.form == stats.LOGNORMAL
    assert below.skewness < limit and below.form == stats.NORMAL


def test_extremes_in_any_order():
    print("least and greatest first and last give the same extremes")
    middle = [0.31, 0.27, 0.35, 0.29, 0.33, 0.30]
    least, greatest = -0.05, 0.62
    orders = [[least] + middle + [greatest], [greatest] + middle + [least],
              [least, greatest] + middle, middle + [greatest, least]]
    results = [stats.spread(order, 0.3) for order in orders]
    for result in results:
        assert (result.lower_empirical, result.upper_empirical) == (least, greatest)
        assert result.mean == pytest.approx(results[0].mean, rel=1e-12)
        assert result.sigma == pytest.approx(results[0].sigma, rel=1e-12)
        assert result.skewness == pytest.approx(results[0].skewness, rel=1e-12)


@pytest.mark.parametrize("samples, nominal, message", [
    ([], 1.0, "no samples"),
    ([1.0], 1.0, "need at least"),
    ([1.0, 2.0], 1.0, "need at least"),
    ([1.0, float("nan"), 2.0], 1.0, "not finite"),
    ([1.0, float("inf"), 2.0], 1.0, "not finite"),
    ([1.0, -float("inf"), 2.0], 1.0, "not finite"),
    ([1.0, "2.0", 3.0], 1.0, "not a number"),
    ([1.0, None, 3.0], 1.0, "not a number"),
    ([1.0, True, 3.0], 1.0, "not a number"),
    ([1.0, np.bool_(False), 3.0], 1.0, "not a number"),
    (None, 1.0, "not a sequence"),
    ("1.0", 1.0, "not a sequence"),
    ([1.0, 2.0, 3.0], float("nan"), "nominal"),
    ([1.0, 2.0, 3.0], None, "nominal"),
    ([1.0, 2.0, 3.0], "1.0", "nominal"),
    ([0.1] * 5, 0.1, "no spread"),
])
def test_bad_input_fails(samples, nominal, message):
    print(f"samples {samples!r}, nominal {nominal!r} must fail")
    with pytest.raises(ValueError, match=message):
        stats.spread(samples, nominal)


@pytest.mark.parametrize("call", [
    lambda: stats.threshold(0),
    lambda: stats.threshold(True),
    lambda: stats.tail_form(float("nan"), 50),
    lambda: stats.lognormal_tails(1.0, 0.1, 0.0),
    lambda: stats.lognormal_tails(1.0, 0.1, -0.5),
    lambda: stats.lognormal_tails(1.0, 0.0, 0.5),
])
def test_bad_arguments_fail(call):
    print("helper with a bad argument must fail")
    with pytest.raises(ValueError):
        call()
