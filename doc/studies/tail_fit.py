#!/usr/bin/env python3
"""Tail fit study"""

import os

# Keep numpy and scipy on one thread, as the study is timed on one core
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import math
import sys
import textwrap
import time
from pathlib import Path

import numpy as np
from scipy import optimize
from scipy import stats as scipy_stats

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bisdat import stats  # noqa: E402

PAGE = ROOT / "doc" / "studies" / "tail_fit.rst"
COMMAND = "OMP_NUM_THREADS=1 .venv/bin/python doc/studies/tail_fit.py"

SEED = 20240
TRIALS = 4000
COUNTS = (50, 200)
LOG_SIGMAS = (0.1, 0.2, 0.4, 0.6, 0.83, 1.0)
SHIFTS = (-0.5, 0.5)
NORMAL_SIGMA = 0.1

# Setting of the figures quoted for the moment-matched fit
REFERENCE = (0.83, 0.0, 50)
REFERENCE_TRIALS = 20000

MOMENTS = "moments"
LOG_SKEWNESS = "log skewness"
PROFILE = "profile"
METHODS = (MOMENTS, LOG_SKEWNESS, PROFILE)
CHOSEN = LOG_SKEWNESS


class Setting:
    def __init__(self, log_sigma, shift, count):
        self.log_sigma = log_sigma
        self.shift = shift
        self.count = count

    @property
    def name(self):
        if self.log_sigma is None:
            return f"normal, sigma {NORMAL_SIGMA} about 1"
        return f"log-normal {self.log_sigma}, shift {self.shift:+.1f}"

    def draw(self, rng, trials):
        if self.log_sigma is None:
            return rng.normal(1.0, NORMAL_SIGMA, (trials, self.count))
        return self.shift + np.exp(self.log_sigma * rng.standard_normal((trials, self.count)))

    def truth(self):
        """True median and 3-sigma quantiles"""
        if self.log_sigma is None:
            return 1.0, 1.0 - 3 * NORMAL_SIGMA, 1.0 + 3 * NORMAL_SIGMA
        return (self.shift + 1.0, self.shift + math.exp(-3 * self.log_sigma),
                self.shift + math.exp(3 * self.log_sigma))


def moment_tails(mean, sigma, skewness):
    """Tails of the shifted log-normal matched to the sample mean, sigma and skewness"""
    g = skewness
    root = g * np.sqrt(1.0 + g * g / 4.0)
    t = np.cbrt(1.0 + g * g / 2.0 + root)
    t_less_one = (g * g / 2.0 + root) / (t * t + t + 1.0)
    w_less_one = t_less_one * t_less_one / t
    w = 1.0 + w_less_one
    s = np.sqrt(np.log1p(w_less_one))
    scale = np.sqrt(sigma * sigma / (w * w_less_one))
    shift = mean - scale * np.sqrt(w)
    return shift + scale * np.exp(-3 * s), shift + scale * np.exp(3 * s)


def profile_fit(values):
    """Shifted log-normal at the highest profile likelihood over the shift scan of bisdat.stats,
    above the first valley seen from the smallest sample"""
    lowest = float(values.min())
    width = float(values.max()) - lowest
    ratios = (values - lowest) / width
    count = values.size

    def likelihood(exponents):
        logs = np.log1p(ratios[None, :] * np.exp(-exponents)[:, None])
        return -count * exponents - logs.sum(axis=1) - count * np.log(logs.std(axis=1))

    # Find the valley next to the smallest sample, then the peak beyond it
    exponents = stats.SCAN[::-1]
    scanned = likelihood(exponents)
    if not np.all(np.isfinite(scanned)):
        raise ValueError("profile likelihood not finite")
    rising = np.flatnonzero(np.diff(scanned) > 0)
    if rising.size == 0:
        raise ValueError("profile likelihood has no valley")
    valley = int(rising[0])
    best = valley + int(np.argmax(scanned[valley:]))
    if best == exponents.size - 1 or scanned[best] - scanned[-1] < 1e-6:
        raise ValueError("profile likelihood peaks at the normal end")

    # Refine the peak between its neighbours
    found = optimize.minimize_scalar(lambda u: -float(likelihood(np.array([u]))[0]),
                                     bounds=(exponents[best - 1], exponents[best + 1]), method="bounded",
                                     options={"xatol": 1e-10})
    distance = width * math.exp(found.x)
    logs = np.log1p(ratios * (width / distance))
    return stats.LogNormal(lowest=lowest, distance=distance, centre=float(logs.mean()),
                           log_sigma=float(logs.std(ddof=1)))


def fitted_tails(method, values):
    fit = stats.lognormal_fit(values) if method == LOG_SKEWNESS else profile_fit(values)
    return fit.quantile(-3.0), fit.quantile(3.0)


def run(setting, trials, seed):
    """Tails of every method for every trial of one setting"""
    rng = np.random.default_rng([SEED, seed])
    samples = setting.draw(rng, trials)
    mean = samples.mean(axis=1)
    sigma = samples.std(axis=1, ddof=1)
    skewness = scipy_stats.skew(samples, axis=1, bias=False)
    lognormal = skewness > stats.threshold(setting.count)
    positive = samples.min(axis=1) > 0

    result = {"skewness": skewness, "lognormal": lognormal, "positive": positive}
    for method in METHODS:
        lower = mean - 3 * sigma
        upper = mean + 3 * sigma
        failed = np.zeros(trials, dtype=bool)
        if method == MOMENTS:
            lower[lognormal], upper[lognormal] = moment_tails(mean[lognormal], sigma[lognormal], skewness[lognormal])
        else:
            for index in np.flatnonzero(lognormal):
                try:
                    lower[index], upper[index] = fitted_tails(method, samples[index])
                except ValueError:
                    failed[index] = True
        result[method] = (lower, upper, failed)
    return result


def errors(setting, lower, upper):
    """Signed errors of the tails over the true distance from the median, positive outward"""
    median, true_lower, true_upper = setting.truth()
    return (true_lower - lower) / (median - true_lower), (upper - true_upper) / (true_upper - median)


def percent(value):
    return "n/a" if value is None or not math.isfinite(value) else f"{100 * value:.1f}"


def summary(setting, result, method, chosen):
    lower, upper, failed = result[method]
    keep = chosen & ~failed
    if not np.any(keep):
        return None
    lower_error, upper_error = errors(setting, lower[keep], upper[keep])
    positive = result["positive"][keep]
    negative = float(np.mean(lower[keep][positive] < 0)) if np.any(positive) else None
    return {
        "lower median": float(np.median(lower_error)),
        "lower 95": float(np.quantile(np.abs(lower_error), 0.95)),
        "upper median": float(np.median(upper_error)),
        "upper 95": float(np.quantile(np.abs(upper_error), 0.95)),
        "negative": negative,
        "positive": int(np.sum(positive)),
        "failed": float(np.mean(failed[chosen])) if np.any(chosen) else None,
    }


def reference_figures(figures):
    return f"{percent(figures['negative'])} %, {percent(figures['lower'])} % and {percent(figures['upper'])} %"


def table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def main():
    start_wall = time.time()
    start_cpu = time.process_time()
    settings = [Setting(s, shift, count) for count in COUNTS for s in LOG_SIGMAS for shift in SHIFTS]
    settings += [Setting(None, 0.0, count) for count in COUNTS]

    # Run every setting
    fit_rows, written_rows = [], []
    totals = {method: [0, 0] for method in METHODS}
    scores = {method: [] for method in METHODS}
    for number, setting in enumerate(settings):
        result = run(setting, TRIALS, number)
        share = float(np.mean(result["lognormal"]))
        print(f"{number + 1}/{len(settings)} {setting.name}, {setting.count} samples: "
              f"log-normal form in {100 * share:.1f} % of {TRIALS} trials", flush=True)
        for method in METHODS:
            fit = summary(setting, result, method, result["lognormal"])
            written = summary(setting, result, method, np.ones(TRIALS, dtype=bool))
            failed = result[method][2]
            totals[method][0] += int(np.sum(failed))
            totals[method][1] += int(np.sum(result["lognormal"]))
            label = [setting.name, setting.count, method]
            if fit is None:
                fit_rows.append(label + [percent(share)] + ["n/a"] * 6)
            else:
                fit_rows.append(label + [percent(share), percent(fit["failed"]), percent(fit["lower median"]),
                                         percent(fit["lower 95"]), percent(fit["upper median"]),
                                         percent(fit["upper 95"]), percent(fit["negative"])])
            written_rows.append(label + [percent(written["lower median"]), percent(written["lower 95"]),
                                         percent(written["upper median"]), percent(written["upper 95"]),
                                         f"{setting.truth()[1]:.3f}", percent(written["negative"]),
                                         written["positive"]])
            scores[method].append((setting, share, written))
            print(f"    {method:13s} failed {int(np.sum(failed)):4d}, written lower {percent(written['lower median'])} "
                  f"/ {percent(written['lower 95'])} %, upper {percent(written['upper median'])} "
                  f"/ {percent(written['upper 95'])} %, negative lower tails {percent(written['negative'])} %",
                  flush=True)

    # Repeat the quoted setting at its own trial count
    log_sigma, shift, count = REFERENCE
    reference = Setting(log_sigma, shift, count)
    result = run(reference, REFERENCE_TRIALS, len(settings))
    _, true_lower, true_upper = reference.truth()
    quoted = {}
    for method in METHODS:
        lower, upper, failed = result[method]
        keep = result["lognormal"] & ~failed
        lower_error, upper_error = errors(reference, lower[keep], upper[keep])
        quoted[method] = {
            "failed": int(np.sum(failed)),
            "negative": float(np.mean(lower[keep] < 0)),
            "lower": float(np.median((lower[keep] - true_lower) / true_lower)),
            "upper": float(np.median((upper[keep] - true_upper) / true_upper)),
            "lower scaled": float(np.median(lower_error)),
            "upper scaled": float(np.median(upper_error)),
        }
    reference_share = float(np.mean(result["lognormal"]))
    reference_skewness = float(np.median(result["skewness"]))
    print(f"reference {reference.name}, {count} samples, {REFERENCE_TRIALS} trials: median sample skewness "
          f"{reference_skewness:.3f}, log-normal form {100 * reference_share:.1f} %", flush=True)
    for method in METHODS:
        figures = quoted[method]
        print(f"    {method:13s} failed {figures['failed']}, negative lower tails {percent(figures['negative'])} %, "
              f"median tails {percent(figures['lower'])} % and {percent(figures['upper'])} % of the true quantile, "
              f"{percent(figures['lower scaled'])} % and {percent(figures['upper scaled'])} % of its distance",
              flush=True)

    cpu = time.process_time() - start_cpu
    wall = time.time() - start_wall
    true_skewness = (math.exp(log_sigma ** 2) + 2) * math.sqrt(math.expm1(log_sigma ** 2))
    failures = {method: totals[method][0] for method in METHODS}
    fits = totals[CHOSEN][1]
    chosen = quoted[CHOSEN]

    # Compare the two log fits
    versus = [(ours, theirs) for ours, theirs in zip(scores[LOG_SKEWNESS], scores[PROFILE])
              if ours[0].log_sigma is not None]
    versus_upper = sum(ours[2]["upper 95"] < theirs[2]["upper 95"] for ours, theirs in versus)
    versus_lower = sum(ours[2]["lower 95"] < theirs[2]["lower 95"] for ours, theirs in versus)
    lower_gap = max(ours[2]["lower 95"] - theirs[2]["lower 95"] for ours, theirs in versus)
    medians = {}
    for method in METHODS:
        used = [written for setting, share, written in scores[method] if share >= 0.9]
        both = [entry["lower median"] for entry in used] + [entry["upper median"] for entry in used]
        medians[method] = f"{percent(min(both))} % and {percent(max(both))} %"
    moments = quoted[MOMENTS]
    profile = quoted[PROFILE]

    # Write the page
    paragraph = (
        "The study draws samples of known log-normals and normals and compares three shifted log-normal "
        "fits with the true 0.135 % and 99.865 % quantiles. The ``moments`` fit matches the sample mean, "
        "sigma and skewness, as bisdat did before. The ``log skewness`` fit takes the shift below the "
        "smallest sample at which the logarithms of the samples less the shift have zero sample skewness. "
        "The ``profile`` fit takes the shift of the highest profile likelihood over the same scan of "
        "shifts, above the first valley next to the smallest sample. Both log fits then take the mean and "
        "the sigma (N-1) of the logarithms. The log-normals have a scale of 1, log-sigmas of "
        f"{', '.join(map(str, LOG_SIGMAS))} and shifts of -0.5 and +0.5, and the normals have a mean of 1 "
        f"and a sigma of {NORMAL_SIGMA}. Every setting runs {TRIALS:,} trials at 50 and at 200 samples with "
        "its own fixed seed, and every method sees the same draws. As in ``bisdat.stats.spread``, the "
        "log-normal form is used only where the sample skewness exceeds 2 sqrt(6/N), and the tails are the "
        "mean -/+ 3 sigma below it. An error is the distance of a tail from the true median less the true "
        "distance, over the true distance, so a positive error is a tail too far out. The tables give the "
        "median of the signed error and the 95th percentile of its size. Negative lower tails are counted "
        "among the trials whose samples are all positive, and note that the true lower tail itself is "
        "negative for a shift of -0.5 at log-sigmas of 0.4 and above. The fits do not change under a shift "
        "or a scale of the samples, so the two shifts of one log-sigma differ only by their draws and by "
        f"the sign of their tails. At log-sigma {log_sigma}, no shift and 50 samples, {REFERENCE_TRIALS:,} "
        f"further trials give a median sample skewness of {reference_skewness:.2f} against a true "
        f"{true_skewness:.2f}. There the share of negative lower tails and the medians of the lower and "
        "upper tail less the true quantile, over the true quantile itself, are "
        f"{reference_figures(moments)} for the moment fit, {reference_figures(chosen)} for the log "
        f"skewness fit and {reference_figures(profile)} for the profile fit. The log skewness fit is the "
        "one that bisdat uses. Where the log-normal form is used in at least 90 % of the trials, its "
        f"median errors lie between {medians[LOG_SKEWNESS]}, against {medians[PROFILE]} for the profile "
        f"fit and {medians[MOMENTS]} for the moment fit. Its 95th percentile of the upper error is below "
        f"the profile fit's in {versus_upper} of the {len(versus)} log-normal settings. That of the lower "
        f"error is below it in {versus_lower} and at most {percent(lower_gap)} points above it in the "
        f"others. The log skewness fit failed in {failures[LOG_SKEWNESS]} and the profile fit in "
        f"{failures[PROFILE]} of {fits:,} fits. The run took {cpu:.0f} s of CPU ({wall:.0f} s wall) on "
        "one core.")
    text = ["Tail fit study", "==============", "",
            textwrap.fill(f"This page is generated by ``{COMMAND}``, run from the top of the checkout, and is "
                          "written anew by every run.", width=100),
            "", textwrap.fill(paragraph, width=100), ""]
    text += table("Tails of the log-normal fits, over the trials that use the log-normal form (percent)",
                  ["Distribution", "N", "Method", "Log-normal form", "Fit failed", "Lower median", "Lower 95th",
                   "Upper median", "Upper 95th", "Negative lower tails"],
                  fit_rows, [22, 5, 11, 8, 7, 8, 8, 8, 8, 8])
    text.append("")
    text += table("Tails written, over every trial (normal form below the threshold, failed fits left out, percent)",
                  ["Distribution", "N", "Method", "Lower median", "Lower 95th", "Upper median", "Upper 95th",
                   "True lower tail", "Negative lower tails", "All-positive trials"],
                  written_rows, [22, 5, 11, 8, 8, 8, 8, 8, 8, 8])
    PAGE.write_text("\n".join(text) + "\n")
    print(f"wrote {PAGE} in {cpu:.0f} s of CPU, {wall:.0f} s wall")


if __name__ == "__main__":
    main()
