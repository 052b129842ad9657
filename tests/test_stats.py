"""Monte Carlo spread"""

import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import optimize
from scipy import stats as scipy_stats

from bisdat import stats

NEW_FIELDS = ("shift", "log_mean", "log_sigma", "model_mean", "model_sigma", "model_skewness",
              "model_mean_shift", "early_sigma", "late_sigma")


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

    # The normal form describes itself with the sample moments
    assert math.isnan(result.shift) and math.isnan(result.log_mean) and math.isnan(result.log_sigma)
    assert (result.model_mean, result.model_sigma, result.model_skewness) == (result.mean, result.sigma, 0.0)
    assert result.model_mean_shift == pytest.approx(0.5, rel=1e-12)
    assert result.early_sigma == pytest.approx((3.5 - 4.0 + 3 * sigma) / 3, rel=1e-12)
    assert result.late_sigma == pytest.approx((4.0 + 3 * sigma - 3.5) / 3, rel=1e-12)


def test_lognormal_fields_by_hand():
    print("log-normal fields of a sample whose logarithms are symmetric about 0 above a shift of 1")
    # log(x - 1) is 0 eight times and -2 and +2 once each, so the logarithms have zero skewness at a
    # shift of 1, with mu = 0 and s^2 = 8/9.
    samples = [1.0 + math.exp(-2.0), 2.0, 2.0, 2.0, 1.0 + math.exp(2.0), 2.0, 2.0, 2.0, 2.0, 2.0]
    nominal = 2.5
    result = stats.spread(samples, nominal)
    assert result.skewness > stats.threshold(10)
    assert result.form == stats.LOGNORMAL

    s = math.sqrt(8.0) / 3.0
    w = math.exp(8.0 / 9.0)
    lower = 1.0 + math.exp(-3.0 * s)
    upper = 1.0 + math.exp(3.0 * s)
    assert result.shift == pytest.approx(1.0, rel=1e-9)
    assert result.log_mean == pytest.approx(0.0, abs=1e-9)
    assert result.log_sigma == pytest.approx(s, rel=1e-9)
    assert result.lower_tail == pytest.approx(lower, rel=1e-9)
    assert result.upper_tail == pytest.approx(upper, rel=1e-9)
    assert result.model_mean == pytest.approx(1.0 + math.exp(4.0 / 9.0), rel=1e-9)
    assert result.model_sigma == pytest.approx(math.sqrt(w * (w - 1.0)), rel=1e-9)
    assert result.model_skewness == pytest.approx((w + 2.0) * math.sqrt(w - 1.0), rel=1e-9)
    assert result.model_mean_shift == pytest.approx(1.0 + math.exp(4.0 / 9.0) - nominal, rel=1e-9)
    assert result.early_sigma == pytest.approx((nominal - lower) / 3.0, rel=1e-9)
    assert result.late_sigma == pytest.approx((upper - nominal) / 3.0, rel=1e-9)

    # The sample moments stay beside the model's
    assert result.mean == pytest.approx(np.mean(samples), rel=1e-12)
    assert result.sigma == pytest.approx(np.std(samples, ddof=1), rel=1e-12)
    assert result.skewness == pytest.approx(scipy_stats.skew(samples, bias=False), rel=1e-12)
    assert result.mean_shift == pytest.approx(np.mean(samples) - nominal, rel=1e-12)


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
    # at most 0.034 sigma (lower) and 0.48 sigma (upper), so 0.05 and 0.6 sigma are allowed.
    w = math.exp(s * s)
    sigma = math.sqrt((w - 1) * w)
    assert result.form == stats.LOGNORMAL
    assert result.shift < samples.min()
    assert result.lower_tail == pytest.approx(shift + math.exp(-3 * s), abs=0.05 * sigma)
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

    # Over seeds 0 to 99 the shift, log_mean and log_sigma scatter by 0.031, 0.038 and 0.019 (one
    # standard deviation), so four of them are allowed.
    assert result.form == stats.LOGNORMAL
    assert result.shift < samples.min()
    assert result.shift == pytest.approx(shift, abs=0.13)
    assert result.log_mean == pytest.approx(0.0, abs=0.15)
    assert result.log_sigma == pytest.approx(0.5, abs=0.075)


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

    # The Tail fit study gives, at 4,000 trials, medians of -0.3 % and -2.9 %, 95th percentiles of
    # 18.9 % and 90.4 %, 0.6 % negative lower tails and the log-normal form in 99.4 % of trials.
    # Batches of 400 trials scatter by 0.44, 2.6, 0.95, 7.3, 0.45 and 0.45 points, and the bounds
    # are four of them away. The moment-matched fit gave +46 %, -30 %, 92 %, 67 % and 25 %.
    assert abs(figures.lower_median) < 0.02
    assert -0.13 < figures.upper_median < 0.08
    assert figures.lower_95 < 0.23
    assert figures.upper_95 < 1.20
    assert figures.negative < 0.025
    assert figures.lognormal > 0.975


def test_study_normal_setting():
    print("400 trials of 200 samples of a normal of sigma 0.1 about 1")
    figures = tail_errors(lambda rng, count: rng.normal(1.0, 0.1, count), 200, 400, 2025, 1.0, 0.7, 1.3)
    print(f"lower {figures.lower_median:.4f} / {figures.lower_95:.4f}, upper {figures.upper_median:.4f} / "
          f"{figures.upper_95:.4f}, log-normal {figures.lognormal:.4f}")

    # The Tail fit study gives, at 4,000 trials, medians of -0.4 % and 0.1 %, 95th percentiles of
    # 11.4 % and 11.5 % and the log-normal form in 2.2 % of trials. Batches of 400 trials scatter by
    # 0.34, 0.34, 0.76, 0.69 and 0.71 points, and the bounds are four of them away.
    assert abs(figures.lower_median) < 0.015
    assert abs(figures.upper_median) < 0.015
    assert 0.085 < figures.lower_95 < 0.145
    assert 0.085 < figures.upper_95 < 0.145
    assert figures.negative == 0
    assert figures.lognormal < 0.051


@pytest.mark.parametrize("count", [50, 200])
def test_lower_tail_above_positive_bound(count):
    print(f"{count} evenly spaced quantiles of a log-normal of log-sigma 0.83 above 0.5")
    s = 0.83
    samples = 0.5 + np.exp(s * scipy_stats.norm.ppf((np.arange(count) + 0.5) / count))
    result = stats.spread(samples, 1.5)
    assert result.form == stats.LOGNORMAL
    assert 0.5 < result.lower_tail < samples.min()
    assert result.shift == pytest.approx(0.5, abs=1e-6)
    assert result.lower_tail == pytest.approx(0.5 + math.exp(-3 * s), rel=1e-3)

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
    assert above.model_skewness > 0 and above.model_mean != above.mean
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
    ([0.0] * 8 + [1.0, 2.0], 0.5, "zero skewness"),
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
    lambda: stats.lognormal_fit(np.linspace(0.0, 1.0, 50)),
    lambda: stats.lognormal_fit([0.0] * 8 + [1.0, 2.0]),
])
def test_bad_fit_fails(call):
    print("a fit that cannot be found must fail")
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("exponent, message", [(-60.0, "too close"), (math.inf, "below the smallest"),
                                               (math.nan, "below the smallest")])
def test_shift_at_the_smallest_sample_fails(monkeypatch, exponent, message):
    print(f"a root at log(distance / range) = {exponent} must fail")
    monkeypatch.setattr(stats, "optimize", SimpleNamespace(brentq=lambda *args, **kwargs: exponent))
    samples = 1.0 + np.random.default_rng(5).lognormal(0.0, 0.8, 50)
    with pytest.raises(ValueError, match=message):
        stats.lognormal_fit(samples)
    with pytest.raises(ValueError, match=message):
        stats.spread(samples, 2.0)
