"""Monte Carlo spread"""

import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import optimize
from scipy import stats as scipy_stats

from bisdat import stats

REFERENCE = Path(__file__).resolve().parent / "cases" / "reference"
FLOOR_FACTOR = 2.0

NEW_FIELDS = ("shift", "log_mean", "log_sigma", "model_mean", "model_sigma", "model_skewness",
              "model_mean_shift", "early_sigma", "late_sigma")


def test_hand_calculation():
    print("five samples against a hand calculation of their moments")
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

    # The normal form describes itself with the sample moments
    assert math.isnan(result.shift) and math.isnan(result.log_mean) and math.isnan(result.log_sigma)
    assert (result.model_mean, result.model_sigma, result.model_skewness) == (result.mean, result.sigma, 0.0)
    assert result.model_mean_shift == pytest.approx(0.5, rel=1e-12)
    assert result.early_sigma == pytest.approx((3.5 - 4.0 + 3 * sigma) / 3, rel=1e-12)
    assert result.late_sigma == pytest.approx((4.0 + 3 * sigma - 3.5) / 3, rel=1e-12)


def hand_ratio(s, least):
    """(mean - least sample) / sigma of c + exp(mu + s Z) with the least sample at Z = least"""
    w = math.exp(s * s)
    return (math.exp(s * s / 2.0) - math.exp(s * least)) / math.sqrt(w * (w - 1.0))


def test_lognormal_fields_by_hand():
    print("log-normal fields of ten samples against a hand calculation of modified moments")
    samples = [1.0, 1.2, 1.3, 1.5, 1.6, 1.8, 2.0, 2.4, 3.1, 6.0]
    nominal = 1.7
    result = stats.spread(samples, nominal)
    assert result.skewness > stats.threshold(10)
    assert result.form == stats.LOGNORMAL

    # Mean 2.19, squares of the deviations sum to 19.589, least of ten normals -1.53875
    mean = 21.9 / 10
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / 9)
    assert sigma == pytest.approx(math.sqrt(19.589 / 9), rel=1e-12)
    least = -1.5387527
    target = (mean - 1.0) / sigma

    # Halve the log-sigma bracket until the ratio meets the target
    low, high = 1e-6, 5.0
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if hand_ratio(middle, least) > target else (low, middle)
    s = (low + high) / 2
    w = math.exp(s * s)
    scale = sigma / math.sqrt(w * (w - 1.0))
    shift = 1.0 - scale * math.exp(s * least)
    lower, upper = shift + scale * math.exp(-3 * s), shift + scale * math.exp(3 * s)
    assert 0.82 < s < 0.84 and 0.70 < shift < 0.71
    assert result.log_sigma == pytest.approx(s, rel=1e-6)
    assert result.shift == pytest.approx(shift, rel=1e-6)
    assert result.log_mean == pytest.approx(math.log(scale), abs=1e-6)
    assert result.lower_tail == pytest.approx(lower, rel=1e-6)
    assert result.upper_tail == pytest.approx(upper, rel=1e-6)
    assert result.model_mean == pytest.approx(mean, rel=1e-9)
    assert result.model_sigma == pytest.approx(sigma, rel=1e-9)
    assert result.model_skewness == pytest.approx((w + 2.0) * math.sqrt(w - 1.0), rel=1e-6)
    assert result.model_mean_shift == pytest.approx(mean - nominal, rel=1e-9)
    assert result.early_sigma == pytest.approx((nominal - lower) / 3.0, rel=1e-6)
    assert result.late_sigma == pytest.approx((upper - nominal) / 3.0, rel=1e-6)

    # The sample moments stay beside the model's
    assert result.mean == pytest.approx(np.mean(samples), rel=1e-12)
    assert result.sigma == pytest.approx(np.std(samples, ddof=1), rel=1e-12)
    assert result.skewness == pytest.approx(scipy_stats.skew(samples, bias=False), rel=1e-12)
    assert result.mean_shift == pytest.approx(np.mean(samples) - nominal, rel=1e-12)


@pytest.mark.parametrize("count, value", [(2, -1 / math.sqrt(math.pi)), (5, -1.16296), (10, -1.53875),
                                          (50, -2.24907)])
def test_expected_least(count, value):
    print(f"expected least of {count} standard normal samples against {value:.6f}")
    assert stats.expected_least(count) == pytest.approx(value, abs=6e-6)


@pytest.mark.parametrize("count", [1, 0])
def test_expected_least_of_too_few_fails(count):
    print(f"expected least of {count} samples must fail")
    with pytest.raises(ValueError, match="no least"):
        stats.expected_least(count)


@pytest.mark.parametrize("seed, s, count", [(3, 0.2, 50), (4, 0.83, 50), (5, 1.2, 200), (6, 0.5, 1000)])
def test_moments_and_least_matched(seed, s, count):
    print(f"{count} samples of log-sigma {s}: fitted mean and sigma are the sample's, least at its rank")
    samples = 2.0 + 0.3 * np.exp(s * np.random.default_rng(seed).standard_normal(count))
    fit = stats.lognormal_fit(samples)
    mean, sigma, _ = fit.moments()
    assert mean == pytest.approx(samples.mean(), rel=1e-9)
    assert sigma == pytest.approx(samples.std(ddof=1), rel=1e-9)
    assert fit.shift < samples.min()
    least = stats.expected_least(count)
    assert fit.shift + math.exp(fit.log_mean + fit.log_sigma * least) == pytest.approx(samples.min(), rel=1e-9)
    assert fit.quantile(least) == samples.min()


@pytest.mark.parametrize("s, scale, shift", [(0.05, 1.0, 0.0), (0.5, 0.3, -0.2), (1.5, 2.0, 5.0)])
def test_lognormal_against_scipy(s, scale, shift):
    print(f"quantiles and moments of a fitted form against scipy lognorm, s {s}, scale {scale}, shift {shift}")
    lowest = shift + 0.25 * scale
    fit = stats.LogNormal(lowest=lowest, distance=lowest - shift, centre=math.log(scale / (lowest - shift)),
                          log_sigma=s)
    assert fit.shift == pytest.approx(shift, abs=1e-12)
    assert fit.log_mean == pytest.approx(math.log(scale), abs=1e-12)
    expected = scipy_stats.lognorm.ppf([stats.LOWER_PROBABILITY, stats.UPPER_PROBABILITY], s, shift, scale)
    assert fit.quantile(-3.0) == pytest.approx(expected[0], rel=1e-9, abs=1e-12)
    assert fit.quantile(3.0) == pytest.approx(expected[1], rel=1e-9)
    mean, variance, skewness = scipy_stats.lognorm.stats(s, loc=shift, scale=scale, moments="mvs")
    assert fit.moments() == pytest.approx((float(mean), math.sqrt(variance), float(skewness)), rel=1e-9)


def test_shifted_lognormal_sample():
    print("shifted log-normal sample with zero and negative values against its own quantiles")
    s = 0.5
    draws = np.random.default_rng(7).lognormal(0.0, s, 5000)
    shift = -np.sort(draws)[9]
    samples = draws + shift
    assert np.sum(samples == 0.0) == 1 and np.sum(samples < 0.0) == 9
    result = stats.spread(samples, float(np.median(samples)))

    # Over seeds 0 to 299 at this count the fitted tails missed those of the drawn distribution by
    # at most 0.097 sigma (lower) and 0.45 sigma (upper), so 0.12 and 0.6 sigma are allowed.
    w = math.exp(s * s)
    sigma = math.sqrt((w - 1) * w)
    assert result.form == stats.LOGNORMAL
    assert result.shift < samples.min()
    assert result.lower_tail == pytest.approx(shift + math.exp(-3 * s), abs=0.12 * sigma)
    assert result.upper_tail == pytest.approx(shift + math.exp(3 * s), abs=0.6 * sigma)
    assert result.lower_reached and result.upper_reached
    expected = np.quantile(samples, [stats.LOWER_PROBABILITY, stats.UPPER_PROBABILITY])
    assert (result.lower_empirical, result.upper_empirical) == tuple(expected)
    assert result.lower_normal == result.mean - 3 * result.sigma
    assert result.upper_normal == result.mean + 3 * result.sigma


@pytest.mark.parametrize("shift, seed", [(-0.5, 31), (0.5, 37)])
def test_shift_of_either_sign_recovered(shift, seed):
    print(f"2000 samples of a log-normal of log-sigma 0.5 and scale 1 above a shift of {shift}")
    samples = shift + np.exp(0.5 * np.random.default_rng(seed).standard_normal(2000))
    result = stats.spread(samples, shift + 1.0)

    # Over seeds 0 to 99 the shift, log_mean and log_sigma scatter by 0.052, 0.057 and 0.024 (one
    # standard deviation) about a bias of -0.005, 0.004 and -0.005, so four of them are allowed.
    assert result.form == stats.LOGNORMAL
    assert result.shift < samples.min()
    assert result.shift == pytest.approx(shift, abs=0.21)
    assert result.log_mean == pytest.approx(0.0, abs=0.23)
    assert result.log_sigma == pytest.approx(0.5, abs=0.1)


def tail_errors(draw, count, trials, seed, median, lower, upper):
    """Errors of the written tails over the true distance from the median, positive outward"""
    rng = np.random.default_rng(seed)
    lower_errors, upper_errors, negative, lognormal = [], [], 0, 0
    for trial in range(trials):
        result = stats.spread(draw(rng, count), median)
        lower_errors.append((lower - result.lower_tail) / (median - lower))
        upper_errors.append((result.upper_tail - upper) / (upper - median))
        negative += result.lower_tail < 0
        lognormal += result.form == stats.LOGNORMAL
    lower_errors, upper_errors = np.array(lower_errors), np.array(upper_errors)
    return SimpleNamespace(lower_median=np.median(lower_errors), lower_95=np.quantile(np.abs(lower_errors), 0.95),
                           upper_median=np.median(upper_errors), upper_95=np.quantile(np.abs(upper_errors), 0.95),
                           negative=negative / trials, lognormal=lognormal / trials)


def test_study_skewed_setting():
    print("400 trials of 50 samples of a log-normal of log-sigma 0.83 above a shift of 0.5")
    s = 0.83
    figures = tail_errors(lambda rng, count: 0.5 + np.exp(s * rng.standard_normal(count)), 50, 400, 2024,
                          1.5, 0.5 + math.exp(-3 * s), 0.5 + math.exp(3 * s))
    print(f"lower {figures.lower_median:.4f} / {figures.lower_95:.4f}, upper {figures.upper_median:.4f} / "
          f"{figures.upper_95:.4f}, negative {figures.negative:.4f}, log-normal {figures.lognormal:.4f}")

    # The Tail fit study gives, at 4,000 trials, medians of 0.6 % and -16.7 %, 95th percentiles of
    # 16.3 % and 72.9 %, 0.6 % negative lower tails and the log-normal form in 99.4 % of trials.
    # Batches of 400 trials scatter by 0.53, 0.77, 2.4, 3.4, 0.31 and 0.31 points, and the bounds
    # are four of them away. The log skewness fit gave -0.3 %, -2.9 %, 18.9 % and 90.4 %.
    assert -0.015 < figures.lower_median < 0.027
    assert -0.263 < figures.upper_median < -0.071
    assert 0.132 < figures.lower_95 < 0.194
    assert 0.595 < figures.upper_95 < 0.863
    assert figures.negative < 0.0185
    assert figures.lognormal > 0.982


def test_study_normal_setting():
    print("400 trials of 200 samples of a normal of sigma 0.1 about 1")
    figures = tail_errors(lambda rng, count: rng.normal(1.0, 0.1, count), 200, 400, 2025, 1.0, 0.7, 1.3)
    print(f"lower {figures.lower_median:.4f} / {figures.lower_95:.4f}, upper {figures.upper_median:.4f} / "
          f"{figures.upper_95:.4f}, log-normal {figures.lognormal:.4f}")

    # The Tail fit study gives, at 4,000 trials, medians of -0.4 % and 0.0 %, 95th percentiles of
    # 11.2 % and 11.2 % and the log-normal form in 2.2 % of trials. Batches of 400 trials scatter by
    # 0.27, 0.41, 0.30, 0.74 and 0.58 points, and the bounds are four of them away.
    assert -0.015 < figures.lower_median < 0.007
    assert abs(figures.upper_median) < 0.012
    assert 0.096 < figures.lower_95 < 0.128
    assert 0.082 < figures.upper_95 < 0.142
    assert figures.negative == 0
    assert figures.lognormal < 0.045


@pytest.mark.parametrize("count", [50, 200])
def test_lower_tail_above_positive_bound(count):
    print(f"{count} evenly spaced quantiles of a log-normal of log-sigma 0.83 above 0.5")
    s = 0.83
    samples = 0.5 + np.exp(s * scipy_stats.norm.ppf((np.arange(count) + 0.5) / count))
    result = stats.spread(samples, 1.5)
    assert result.form == stats.LOGNORMAL
    assert 0.5 < result.lower_tail < samples.min()

    # The least of these samples lies beyond the expected least (at 50, the 1 % point against
    # -2.249 sigma), so the shift comes out 0.052 and 0.018 low and the lower tail 4 % and 1 % low.
    assert result.shift == pytest.approx(0.5, abs=0.06)
    assert result.lower_tail == pytest.approx(0.5 + math.exp(-3 * s), rel=0.05)

    # The mean less three sigma of the same samples lies below zero
    assert result.lower_normal < 0


def test_lower_tail_positive_over_seeds():
    print("100 sets of 200 samples of a log-normal of log-sigma 0.83 above 0.5 keep a positive lower tail")
    rng = np.random.default_rng(41)
    for trial in range(100):
        samples = 0.5 + np.exp(0.83 * rng.standard_normal(200))
        result = stats.spread(samples, 1.5)
        assert result.form == stats.LOGNORMAL
        assert 0 < result.lower_tail < result.mean, f"trial {trial}: lower tail {result.lower_tail}"


def test_normal_sample():
    print("normal sample takes mean -/+ 3 sigma")
    result = stats.spread(np.random.default_rng(11).normal(0.2, 0.01, 2000), 0.2)
    assert abs(result.skewness) < stats.threshold(2000)
    assert result.form == stats.NORMAL
    assert result.lower_tail == result.mean - 3 * result.sigma
    assert result.upper_tail == result.mean + 3 * result.sigma
    assert result.model_skewness == 0.0


def test_negative_skew_falls_back():
    print("negative skew takes the normal form")
    result = stats.spread(-np.random.default_rng(13).lognormal(0.0, 0.5, 2000), -1.0)
    assert result.skewness < -1.0
    assert result.form == stats.NORMAL
    assert (result.lower_tail, result.upper_tail) == (result.lower_normal, result.upper_normal)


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

    # Just above, the tails and model come from the fit, and just below from the sample
    assert above.shift < -1.0 and above.log_sigma > 0
    assert above.model_skewness > 0
    assert above.model_mean == pytest.approx(above.mean, rel=1e-9, abs=1e-12)
    assert (above.lower_tail, above.upper_tail) != (above.lower_normal, above.upper_normal)
    assert math.isnan(below.shift) and below.model_skewness == 0.0
    assert (below.lower_tail, below.upper_tail) == (below.lower_normal, below.upper_normal)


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


def test_fit_in_any_order():
    print("the fit of a skewed sample is the same with its least and greatest first or last")
    middle = [0.41, 0.52, 0.47, 0.66, 0.58, 0.44, 0.95, 0.50]
    least, greatest = 0.37, 2.9
    orders = [[least] + middle + [greatest], [greatest] + middle + [least],
              middle + [least, greatest], middle + [greatest, least]]
    results = [stats.spread(order, 0.5) for order in orders]
    assert results[0].form == stats.LOGNORMAL
    assert results[0].shift < least
    for result in results:
        assert (result.lower_empirical, result.upper_empirical) == (least, greatest)
        for name in ("lower_tail", "upper_tail") + NEW_FIELDS:
            assert getattr(result, name) == pytest.approx(getattr(results[0], name), rel=1e-9), name


def test_early_and_late_limits():
    print("nominal values at and just inside each tail")
    samples = [1.0, 2.0, 3.0, 4.0, 10.0]
    inside = stats.spread(samples, 3.5)
    lower, upper = inside.lower_tail, inside.upper_tail
    assert stats.spread(samples, math.nextafter(lower, math.inf)).early_sigma > 0
    assert stats.spread(samples, math.nextafter(upper, -math.inf)).late_sigma > 0
    with pytest.raises(ValueError, match="early sigma"):
        stats.spread(samples, lower)
    with pytest.raises(ValueError, match="late sigma"):
        stats.spread(samples, upper)
    with pytest.raises(ValueError, match="early sigma"):
        stats.spread(samples, lower - 1.0)
    with pytest.raises(ValueError, match="late sigma"):
        stats.spread(samples, upper + 1.0)


@pytest.mark.parametrize("samples, nominal, message", [
    ([], 1.0, "no samples"),
    ([1.0], 1.0, "need at least"),
    ([1.0, 2.0], 1.0, "need at least"),
    ([1.0, float("nan"), 2.0], 1.0, "not finite"),
    ([1.0, float("inf"), 2.0], 1.0, "not finite"),
    ([1.0, -float("inf"), 2.0], 1.0, "not finite"),
    ([1.0, "2.0", 3.0], 1.0, "not a number"),
    ([1.0, None, 3.0], 1.0, "not a number"),
    ([1.0, [2.0], 3.0], 1.0, "not a number"),
    ([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]], 1.0, "not a number"),
    ([1.0, True, 3.0], 1.0, "not a number"),
    ([1.0, np.bool_(False), 3.0], 1.0, "not a number"),
    (None, 1.0, "not a sequence"),
    ("1.0", 1.0, "not a sequence"),
    (3.0, 1.0, "not a sequence"),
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
    lambda: stats.lognormal_fit([]),
    lambda: stats.lognormal_fit([1.0, 2.0]),
    lambda: stats.lognormal_fit([1.0, float("nan"), 2.0, 5.0]),
    lambda: stats.lognormal_fit([1.0, float("inf"), 2.0, 5.0]),
    lambda: stats.lognormal_fit([0.3] * 6),
    lambda: stats.lognormal_fit([1.0, "x", 2.0]),
    lambda: stats.lognormal_fit([1.0, None, 2.0]),
    lambda: stats.lognormal_fit([[1.0, 2.0], [3.0, 9.0]]),
    lambda: stats.lognormal_fit([1.0, [2.0, 3.0], 4.0]),
    lambda: stats.lognormal_fit(-np.random.default_rng(3).lognormal(0.0, 0.5, 200)),
    lambda: stats.lognormal_fit((1.0, 2.0, 4.0)),
])
def test_bad_fit_fails(call):
    print("a fit that cannot be found must fail")
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_no_lognormal_falls_back(order):
    print(f"a smallest sample beyond the normal's expected least takes the normal form ({order})")
    samples = list(np.linspace(-0.2, 0.2, 48)) + ([-4.0, 12.0] if order == "low first" else [12.0, -4.0])
    values = np.array(samples)
    assert (values.mean() - values.min()) / values.std(ddof=1) > -stats.expected_least(50)
    with pytest.raises(stats.NoLogNormal, match="no log-normal fits"):
        stats.lognormal_fit(samples)
    result = stats.spread(samples, 0.0)
    assert result.skewness > stats.threshold(50)
    assert result.form == stats.NORMAL
    assert (result.lower_tail, result.upper_tail) == (result.lower_normal, result.upper_normal)
    assert math.isnan(result.shift) and math.isnan(result.log_sigma) and result.model_skewness == 0.0


def limit_sample(share):
    """50 skewed samples whose least lies share times -E[Z(1:50)] sigma below the mean"""
    upper = list(np.exp(np.linspace(-1.0, 2.0, 49)))
    goal = -stats.expected_least(50) * share

    def ratio(least):
        values = np.array([least] + upper)
        return (values.mean() - least) / values.std(ddof=1) - goal

    least = optimize.brentq(ratio, -20.0, float(min(upper)), xtol=1e-15, rtol=1e-15)
    return [least] + upper


@pytest.mark.parametrize("share, form", [(1 - 1e-6, stats.LOGNORMAL), (1 + 1e-6, stats.NORMAL)])
def test_no_lognormal_limit(share, form):
    print(f"the smallest sample at {share} times the limit takes the {form} form")
    samples = limit_sample(share)
    result = stats.spread(samples, float(np.median(samples)))
    assert result.skewness > stats.threshold(50)
    assert result.form == form
    if form == stats.LOGNORMAL:
        # A log-normal at its limit is nearly normal, so the tails lie next to mean -/+ 3 sigma
        assert 0 < result.log_sigma < 1e-4
        assert result.lower_tail == pytest.approx(result.lower_normal, rel=1e-3)
        assert result.upper_tail == pytest.approx(result.upper_normal, rel=1e-3)
    else:
        with pytest.raises(stats.NoLogNormal):
            stats.lognormal_fit(samples)


def test_just_inside_the_limit():
    print("the smallest sample 1e-12 inside the limit needs a log-sigma below the least searched, so the "
          "normal form stands")
    samples = limit_sample(1 - 1e-12)
    result = stats.spread(samples, float(np.median(samples)))
    assert result.form == stats.NORMAL
    with pytest.raises(stats.NoLogNormal, match="log-sigma below 1e-09"):
        stats.lognormal_fit(samples)


@pytest.mark.parametrize("limit, fails", [(0.5, True), (1.0, False)])
def test_max_log_sigma(monkeypatch, limit, fails):
    print(f"a fit of log-sigma 0.83 with the search ending at {limit}")
    monkeypatch.setattr(stats, "MAX_LOG_SIGMA", limit)
    samples = [1.0, 1.2, 1.3, 1.5, 1.6, 1.8, 2.0, 2.4, 3.1, 6.0]
    if fails:
        with pytest.raises(ValueError, match="log-sigma above 0.5"):
            stats.lognormal_fit(samples)
        with pytest.raises(ValueError, match="log-sigma above 0.5"):
            stats.spread(samples, 1.7)
    else:
        assert stats.lognormal_fit(samples).log_sigma == pytest.approx(0.8291, abs=1e-4)


@pytest.mark.parametrize("root", [math.nan, -1.0])
def test_fit_not_finite_fails(monkeypatch, root):
    print(f"a root at log-sigma {root} must fail")
    monkeypatch.setattr(stats, "optimize", SimpleNamespace(brentq=lambda *args, **kwargs: root))
    samples = 1.0 + np.random.default_rng(5).lognormal(0.0, 0.8, 50)
    with pytest.raises(ValueError, match="not finite"):
        stats.lognormal_fit(samples)
    with pytest.raises(ValueError, match="not finite"):
        stats.spread(samples, 2.0)


def load_reference(name):
    return json.loads((REFERENCE / name).read_text())


def floor_slices():
    found = []
    for name in ("inv_0v60_1000.json", "nor2_b_0v60_1000.json"):
        data = load_reference(name)
        for figure in ("delay", "slew"):
            values = np.array(data[figure], dtype=float)
            assert values.size == data["count"] == 1000 and np.all(np.isfinite(values)), f"{name} {figure}"
            limit = float(np.quantile(values, stats.UPPER_PROBABILITY))
            for start in range(0, values.size, 50):
                found.append((f"{name[:-5]} {figure} {start}", values[start:start + 50], limit))
    return found


# Slices whose upper tail lies beyond the factor, by name: upper tail over the 99.865 % point
FLOOR_MISSES = {"inv_0v60_1000 slew 50": 2.237}


def floor_params():
    found = []
    for name, values, limit in floor_slices():
        marks = [pytest.mark.xfail(strict=True, reason=f"upper tail {FLOOR_MISSES[name]} times the 99.865 % point "
                                   "of 1,000 samples")] if name in FLOOR_MISSES else []
        found.append(pytest.param(name, values, limit, marks=marks, id=name))
    return found


@pytest.mark.parametrize("name, values, limit", floor_params())
def test_floor_slices(name, values, limit):
    result = stats.spread(list(values), float(np.median(values)))
    print(f"{name}: {result.form} upper tail {result.upper_tail:.6g} against {FLOOR_FACTOR:g} x {limit:.6g}")
    assert result.upper_tail < FLOOR_FACTOR * limit


# CI sets whose upper tail lies beyond the factor, by index: upper tail over the largest sample
CI_MISSES = {1: 2.124}


def ci_sets():
    data = load_reference("ci_floor_sets.json")
    assert data["commit"] == "4e6799b" and len(data["sets"]) == 8
    found = []
    for index, entry in enumerate(data["sets"]):
        assert len(entry["samples"]) == 50, index
        name = f"{index} {entry['cell']} {entry['pin']} {entry['output_edge']} {entry['point']} {entry['figure']}"
        marks = [pytest.mark.xfail(strict=True, reason=f"upper tail {CI_MISSES[index]} times the largest sample")] \
            if index in CI_MISSES else []
        found.append(pytest.param(name, entry["samples"], entry["nominal"], marks=marks, id=name))
    return found


@pytest.mark.parametrize("name, samples, nominal", ci_sets())
def test_ci_floor_sets(name, samples, nominal):
    result = stats.spread(samples, nominal)
    largest = max(samples)
    print(f"{name}: {result.form} upper tail {result.upper_tail:.6g}, largest sample {largest:.6g}")
    assert result.form == stats.LOGNORMAL
    assert result.upper_tail < FLOOR_FACTOR * largest


@pytest.mark.parametrize("name", ["inv_0v60_1000.json", "nor2_b_0v60_1000.json", "ci_floor_sets.json"])
def test_floor_files_garbled_fail(tmp_path, monkeypatch, name):
    print(f"a missing or garbled {name} must fail its loader")
    for file in ("inv_0v60_1000.json", "nor2_b_0v60_1000.json", "ci_floor_sets.json"):
        if file != name:
            (tmp_path / file).write_text((REFERENCE / file).read_text())
    source = REFERENCE / name
    monkeypatch.setattr(f"{__name__}.REFERENCE", tmp_path)
    loader = ci_sets if name == "ci_floor_sets.json" else floor_slices
    with pytest.raises(FileNotFoundError):
        loader()
    (tmp_path / name).write_text(source.read_text())
    data = json.loads((tmp_path / name).read_text())
    if name == "ci_floor_sets.json":
        data["sets"][3]["samples"].pop()
    else:
        data["slew"][7] = None
    (tmp_path / name).write_text(json.dumps(data))
    with pytest.raises((AssertionError, TypeError)):
        loader()
