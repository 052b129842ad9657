"""Monte Carlo spread"""

import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy import stats

# Probabilities of the 3-sigma tails
LOWER_PROBABILITY = float(stats.norm.cdf(-3.0))
UPPER_PROBABILITY = float(stats.norm.cdf(3.0))
SIGMAS = 3.0

# Least sample count whose empirical 3-sigma quantiles are reached (1 / 0.00135 is 740.8)
REACHED_COUNT = 741

# Least sample count with a bias-corrected skewness
MIN_COUNT = 3

LOGNORMAL = "lognormal"
NORMAL = "normal"


@dataclass(frozen=True)
class Spread:
    """Spread of one figure over its Monte Carlo samples, in the figure's own unit

    The skewness is the adjusted Fisher-Pearson coefficient G1 (scipy.stats.skew with bias=False).
    Each empirical quantile is numpy's default linear interpolation between order statistics when
    there are at least REACHED_COUNT samples, and otherwise the extreme sample with its reached
    flag cleared. The tails come from the form named by `form`, and the mean -/+ 3 sigma are
    always given as well."""

    nominal: float
    count: int
    mean: float
    sigma: float
    skewness: float
    mean_shift: float
    lower_empirical: float
    upper_empirical: float
    lower_reached: bool
    upper_reached: bool
    lower_normal: float
    upper_normal: float
    lower_tail: float
    upper_tail: float
    form: str


def is_number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, (bool, np.bool_))


def threshold(count: int) -> float:
    """Skewness above which a sample of this many values is fitted with a shifted log-normal"""
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, numbers.Integral) or count < 1:
        raise ValueError(f"sample count {count!r} is not a positive integer")
    return 2.0 * math.sqrt(6.0 / count)


def tail_form(skewness: float, count: int) -> str:
    """Form of the tails for a sample of this skewness and count"""
    if not is_number(skewness) or not math.isfinite(skewness):
        raise ValueError(f"skewness {skewness!r} is not a finite number")
    return LOGNORMAL if skewness > threshold(count) else NORMAL


def lognormal_tails(mean: float, sigma: float, skewness: float) -> tuple[float, float]:
    """3-sigma quantiles of the shifted log-normal with this mean, sigma and (positive) skewness"""
    for name, value in (("mean", mean), ("sigma", sigma), ("skewness", skewness)):
        if not is_number(value) or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a finite number")
    if sigma <= 0:
        raise ValueError(f"sigma {sigma!r} is not positive")
    if skewness <= 0:
        raise ValueError(f"skewness {skewness!r} is not positive, so no log-normal fits")

    # Solve (w - 1)(w + 2)^2 = g^2 for w = exp(s^2)
    g = float(skewness)
    root = g * math.sqrt(1.0 + g * g / 4.0)
    t = math.cbrt(1.0 + g * g / 2.0 + root)
    # The second cube root of the closed form is 1/t, and w - 1 = t + 1/t - 2 is taken as
    # (t - 1)^2 / t to avoid cancellation at small skewness.
    t_less_one = (g * g / 2.0 + root) / (t * t + t + 1.0)
    w_less_one = t_less_one * t_less_one / t
    w = 1.0 + w_less_one
    s = math.sqrt(math.log1p(w_less_one))

    # Match scale and shift to the variance and mean
    scale = math.sqrt(sigma * sigma / (w * w_less_one))
    shift = mean - scale * math.sqrt(w)
    return shift + scale * math.exp(-SIGMAS * s), shift + scale * math.exp(SIGMAS * s)


def spread(samples, nominal) -> Spread:
    """Spread of one figure from its Monte Carlo samples and its value without mismatch"""
    # Check the nominal and every sample
    if nominal is None:
        raise ValueError("nominal value is missing")
    if not is_number(nominal) or not math.isfinite(nominal):
        raise ValueError(f"nominal value {nominal!r} is not a finite number")
    if samples is None or isinstance(samples, (str, bytes)):
        raise ValueError(f"samples {samples!r} are not a sequence of numbers")
    try:
        entries = list(samples)
    except TypeError:
        raise ValueError(f"samples {samples!r} are not a sequence of numbers") from None
    for index, entry in enumerate(entries):
        if not is_number(entry):
            raise ValueError(f"sample {index} is {entry!r}, not a number")
        if not math.isfinite(entry):
            raise ValueError(f"sample {index} is {entry!r}, not finite")
    count = len(entries)
    if count == 0:
        raise ValueError("no samples")
    if count < MIN_COUNT:
        raise ValueError(f"{count} sample(s), and sigma and skewness need at least {MIN_COUNT}")
    values = np.array(entries, dtype=float)
    if values.min() == values.max():
        raise ValueError(f"all {count} samples equal {values[0]!r}, so there is no spread")

    # Take the moments
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    skewness = float(stats.skew(values, bias=False))
    if not math.isfinite(skewness):
        raise ValueError(f"skewness of the {count} samples is {skewness!r}")

    # Take the empirical quantiles, or the extremes when too few samples reach them
    reached = count >= REACHED_COUNT
    if reached:
        lower_empirical, upper_empirical = (float(q) for q in np.quantile(values, [LOWER_PROBABILITY, UPPER_PROBABILITY]))
    else:
        lower_empirical, upper_empirical = float(values.min()), float(values.max())

    # Pick the tails
    lower_normal = mean - SIGMAS * sigma
    upper_normal = mean + SIGMAS * sigma
    form = tail_form(skewness, count)
    if form == LOGNORMAL:
        lower_tail, upper_tail = lognormal_tails(mean, sigma, skewness)
    else:
        lower_tail, upper_tail = lower_normal, upper_normal

    return Spread(nominal=float(nominal), count=count, mean=mean, sigma=sigma, skewness=skewness,
                  mean_shift=mean - float(nominal), lower_empirical=lower_empirical,
                  upper_empirical=upper_empirical, lower_reached=reached, upper_reached=reached,
                  lower_normal=lower_normal, upper_normal=upper_normal, lower_tail=lower_tail,
                  upper_tail=upper_tail, form=form)
