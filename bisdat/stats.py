"""Monte Carlo spread"""

import functools
import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize, stats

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
    always given as well.

    The model moments are those of the distribution the tails come from: the fitted log-normal's
    own mean, standard deviation and skewness, or the sample mean and sigma with a skewness of 0.0
    in the normal form. The shift, log_mean and log_sigma are NaN in the normal form. The early and
    late sigmas put the nominal value less or plus three of them on the tails."""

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
    shift: float
    log_mean: float
    log_sigma: float
    model_mean: float
    model_sigma: float
    model_skewness: float
    model_mean_shift: float
    early_sigma: float
    late_sigma: float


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


@dataclass(frozen=True)
class LogNormal:
    """Shifted log-normal fitted to a sample: log(x - shift) is normal with log_mean and log_sigma

    The fit keeps the smallest sample and its distance to the shift, so that the tails and moments
    are taken without the cancellation of a shift far below the sample."""

    lowest: float
    distance: float
    centre: float
    log_sigma: float

    @property
    def shift(self) -> float:
        return self.lowest - self.distance

    @property
    def log_mean(self) -> float:
        return math.log(self.distance) + self.centre

    def quantile(self, sigmas: float) -> float:
        return self.lowest + self.distance * math.expm1(self.centre + sigmas * self.log_sigma)

    def moments(self) -> tuple[float, float, float]:
        """Mean, standard deviation and skewness of the distribution itself"""
        variance = self.log_sigma * self.log_sigma
        w_less_one = math.expm1(variance)
        w = w_less_one + 1.0
        mean = self.lowest + self.distance * math.expm1(self.centre + variance / 2.0)
        sigma = self.distance * math.exp(self.centre) * math.sqrt(w * w_less_one)
        return mean, sigma, (w + 2.0) * math.sqrt(w_less_one)


class NoLogNormal(ValueError):
    """The samples lie so that no shifted log-normal of positive log-sigma matches them"""


@functools.lru_cache(maxsize=None)
def expected_least(count: int) -> float:
    """Expected least of count standard normal samples"""
    if count < 2:
        raise ValueError(f"no least of {count} sample(s)")
    value, _ = integrate.quad(lambda z: z * count * stats.norm.pdf(z) * stats.norm.sf(z) ** (count - 1),
                              -40.0, 40.0, limit=400, epsabs=1e-13)
    return float(value)


def least_ratio(log_sigma: float, least: float) -> float:
    """(mean less the least sample) / sigma of a shifted log-normal whose least sample lies at the
    expected least of its logarithms"""
    variance = log_sigma * log_sigma
    return (math.exp(least * log_sigma) * math.expm1(variance / 2.0 - least * log_sigma)
            / math.sqrt(math.exp(variance) * math.expm1(variance)))


# Log-sigma searched; the largest puts the upper tail at exp(60) times the scale
MIN_LOG_SIGMA = 1e-9
MAX_LOG_SIGMA = 20.0


def lognormal_fit(samples) -> LogNormal:
    """Shifted log-normal with the sample mean and sigma (N-1) whose smallest sample lies at the
    expected least of N normal samples on the log scale (modified moments). The shift lies below
    the smallest sample for every log-sigma, and the sample skewness, which is biased low and
    noisy at 50 to 200 samples, is not used."""
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"samples {samples!r} are not a list of numbers") from None
    if values.ndim != 1 or values.size < MIN_COUNT:
        raise ValueError(f"a log-normal fit needs a flat list of at least {MIN_COUNT} samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("a log-normal fit needs finite samples")
    lowest = float(values.min())
    sigma = float(values.std(ddof=1))
    if not sigma > 0:
        raise ValueError(f"all samples equal {lowest!r}, so no log-normal fits")
    target = (float(values.mean()) - lowest) / sigma
    least = expected_least(int(values.size))

    # A log-normal puts its least sample at most -least sigmas below its mean
    if not target < -least:
        raise NoLogNormal(f"the smallest sample lies {target:.4g} sigma below the mean, as far as or farther "
                          f"than the {-least:.4g} of a normal sample, so no log-normal fits")

    # Solve for the log-sigma, which the ratio falls with. Below the least log-sigma searched the
    # log-normal and the normal form agree to about that share, so the normal form stands.
    low, high = MIN_LOG_SIGMA, 0.5
    if not least_ratio(low, least) > target:
        raise NoLogNormal(f"the smallest sample lies {target:.6g} sigma below the mean, within the "
                          f"reach of a log-sigma below {MIN_LOG_SIGMA:g} of the normal {-least:.6g}")
    while least_ratio(high, least) > target:
        if high >= MAX_LOG_SIGMA:
            raise ValueError(f"the smallest sample lies {target:.4g} sigma below the mean, which needs a "
                             f"log-sigma above {MAX_LOG_SIGMA:g}")
        low, high = high, min(2.0 * high, MAX_LOG_SIGMA)
    log_sigma = optimize.brentq(lambda s: least_ratio(s, least) - target, low, high, xtol=1e-14, rtol=1e-13)

    # Match the scale to the sigma
    try:
        variance = log_sigma * log_sigma
        scale = sigma / math.sqrt(math.exp(variance) * math.expm1(variance))
        distance = scale * math.exp(least * log_sigma)
        fit = LogNormal(lowest=lowest, distance=distance, centre=-least * log_sigma, log_sigma=log_sigma)
        checked = (fit.shift, fit.log_mean, fit.log_sigma, fit.quantile(-SIGMAS), fit.quantile(SIGMAS),
                   *fit.moments())
    except (ArithmeticError, ValueError) as error:
        raise ValueError(f"the log-normal fit is not finite at log-sigma {log_sigma!r}: {error}") from None
    if not all(math.isfinite(value) for value in checked) or not fit.log_sigma > 0 or not distance > 0:
        raise ValueError(f"the log-normal fit is not finite: {fit}")
    return fit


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
    fit = None
    if form == LOGNORMAL:
        try:
            fit = lognormal_fit(values)
        except NoLogNormal:
            form = NORMAL
    if fit is not None:
        lower_tail, upper_tail = fit.quantile(-SIGMAS), fit.quantile(SIGMAS)
        shift, log_mean, log_sigma = fit.shift, fit.log_mean, fit.log_sigma
        model_mean, model_sigma, model_skewness = fit.moments()
    else:
        lower_tail, upper_tail = lower_normal, upper_normal
        shift = log_mean = log_sigma = math.nan
        model_mean, model_sigma, model_skewness = mean, sigma, 0.0

    # Split the tails about the nominal value
    early_sigma = (float(nominal) - lower_tail) / SIGMAS
    late_sigma = (upper_tail - float(nominal)) / SIGMAS
    if not early_sigma > 0:
        raise ValueError(f"early sigma {early_sigma!r} is not positive: the {form} lower tail {lower_tail!r} "
                         f"is not below the nominal value {nominal!r}")
    if not late_sigma > 0:
        raise ValueError(f"late sigma {late_sigma!r} is not positive: the {form} upper tail {upper_tail!r} "
                         f"is not above the nominal value {nominal!r}")

    return Spread(nominal=float(nominal), count=count, mean=mean, sigma=sigma, skewness=skewness,
                  mean_shift=mean - float(nominal), lower_empirical=lower_empirical,
                  upper_empirical=upper_empirical, lower_reached=reached, upper_reached=reached,
                  lower_normal=lower_normal, upper_normal=upper_normal, lower_tail=lower_tail,
                  upper_tail=upper_tail, form=form, shift=shift, log_mean=log_mean, log_sigma=log_sigma,
                  model_mean=model_mean, model_sigma=model_sigma, model_skewness=model_skewness,
                  model_mean_shift=model_mean - float(nominal), early_sigma=early_sigma, late_sigma=late_sigma)
