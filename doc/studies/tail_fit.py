#!/usr/bin/env python3
"""Tail fit study"""

import os

# Keep numpy and scipy on one thread, as the study is timed on one core
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import json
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
MODIFIED = "modified moments"
METHODS = (MOMENTS, LOG_SKEWNESS, PROFILE, MODIFIED)
CHOSEN = MODIFIED

# Scan of log(distance / sample range) for the shift of the log fits, in steps of 0.5
SCAN = np.arange(20.0, -30.5, -0.5)

# Samples of the Monte Carlo sets, and their slice counts
REFERENCE_DIR = ROOT / "tests" / "cases" / "reference"
SLICES = (50, 200)

# Worst upper tail over the large sample's 99.865 % point that the floor test allows
FLOOR_FACTOR = 2.0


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


def log_skewness(ratios, exponents):
    """Skewness (uncorrected) of log(x - shift) at each distance range * exp(exponent) below the
    smallest sample, from the ratios (x - smallest) / range"""
    logs = np.log1p(ratios[None, :] * np.exp(-exponents)[:, None])
    deviations = logs - logs.mean(axis=1, keepdims=True)
    second = np.mean(deviations * deviations, axis=1)
    third = np.mean(deviations * deviations * deviations, axis=1)
    with np.errstate(divide="ignore", invalid="ignore"):
        return third / second ** 1.5


def log_skewness_fit(values):
    """Shifted log-normal whose shift leaves log(x - shift) with zero sample skewness, the fit of
    bisdat up to commit 4e6799b"""
    lowest = float(values.min())
    width = float(values.max()) - lowest
    ratios = (values - lowest) / width

    # Bracket the zero nearest the normal end
    scanned = log_skewness(ratios, SCAN)
    if not np.all(np.isfinite(scanned)):
        raise ValueError("log skewness not finite")
    if not scanned[0] > 0:
        raise ValueError("samples not right-skewed")
    crossings = np.flatnonzero(scanned <= 0)
    if crossings.size == 0:
        raise ValueError("no zero of the log skewness")
    index = int(crossings[0])

    # Solve for the shift
    exponent = float(SCAN[index])
    if scanned[index] != 0:
        exponent = optimize.brentq(lambda u: float(log_skewness(ratios, np.array([u]))[0]),
                                   float(SCAN[index]), float(SCAN[index - 1]), xtol=1e-10, rtol=1e-12)
    distance = width * math.exp(exponent)
    if not lowest - distance < lowest:
        raise ValueError("shift at the smallest sample")
    logs = np.log1p(ratios * (width / distance))
    return stats.LogNormal(lowest=lowest, distance=distance, centre=float(logs.mean()),
                           log_sigma=float(logs.std(ddof=1)))


def profile_fit(values):
    """Shifted log-normal at the highest profile likelihood over the shift scan, above the first
    valley seen from the smallest sample"""
    lowest = float(values.min())
    width = float(values.max()) - lowest
    ratios = (values - lowest) / width
    count = values.size

    def likelihood(exponents):
        logs = np.log1p(ratios[None, :] * np.exp(-exponents)[:, None])
        return -count * exponents - logs.sum(axis=1) - count * np.log(logs.std(axis=1))

    # Find the valley next to the smallest sample, then the peak beyond it
    exponents = SCAN[::-1]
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
    """Tails of one fit, or None where modified moments find no log-normal and fall back to the
    normal form as bisdat.stats.spread does"""
    if method == MODIFIED:
        try:
            fit = stats.lognormal_fit(values)
        except stats.NoLogNormal:
            return None
    else:
        fit = log_skewness_fit(values) if method == LOG_SKEWNESS else profile_fit(values)
    lower, upper = fit.quantile(-3.0), fit.quantile(3.0)
    if not (math.isfinite(lower) and math.isfinite(upper)):
        raise ValueError("tails not finite")
    return lower, upper


def written_tails(method, values, skewness):
    """Tails that one method writes for a sample: the fit above the threshold, else the normal form"""
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    if skewness > stats.threshold(values.size):
        if method == MOMENTS:
            lower, upper = moment_tails(mean, sigma, skewness)
            return float(lower), float(upper), True
        found = fitted_tails(method, values)
        if found is not None:
            return found[0], found[1], True
    return mean - 3 * sigma, mean + 3 * sigma, False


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
        normal = np.zeros(trials, dtype=bool)
        if method == MOMENTS:
            lower[lognormal], upper[lognormal] = moment_tails(mean[lognormal], sigma[lognormal], skewness[lognormal])
        else:
            for index in np.flatnonzero(lognormal):
                try:
                    found = fitted_tails(method, samples[index])
                except ValueError:
                    failed[index] = True
                    continue
                if found is None:
                    normal[index] = True
                else:
                    lower[index], upper[index] = found
        result[method] = (lower, upper, failed, normal)
    return result


def errors(setting, lower, upper):
    """Signed errors of the tails over the true distance from the median, positive outward"""
    median, true_lower, true_upper = setting.truth()
    return (true_lower - lower) / (median - true_lower), (upper - true_upper) / (true_upper - median)


def percent(value):
    return "n/a" if value is None or not math.isfinite(value) else f"{100 * value:.1f}"


def summary(setting, result, method, chosen):
    lower, upper, failed, normal = result[method]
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
        "normal": float(np.mean(normal[chosen])) if np.any(chosen) else None,
    }


def reference_figures(figures):
    return f"{percent(figures['negative'])} %, {percent(figures['lower'])} % and {percent(figures['upper'])} %"


def table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def load_sets():
    """Monte Carlo sets of the project's own decks: (name, figure, samples, large sample or None)"""
    found = []
    for name in ("inv_1v80", "inv_0v60"):
        data = json.loads((REFERENCE_DIR / f"{name}.json").read_text())
        point = data["point"]
        title = f"INV A rise, {point['supply']:.2f} V, {point['label']}, 200 of 5,000"
        for figure in ("delay", "slew"):
            large = data["reference"][figure]
            found.append((title, figure, np.array(data["project"][figure], dtype=float),
                          (large["lower_empirical"], large["median"], large["upper_empirical"], data["reference"]["count"])))
    for name in ("inv_0v60_1000", "nor2_b_0v60_1000"):
        data = json.loads((REFERENCE_DIR / f"{name}.json").read_text())
        point = data["point"]
        title = (f"{point['cell']} {point['arc'].split('->')[0]} {point['input_edge']}, {point['supply']:.2f} V, "
                 f"{point['label']}, 1,000")
        for figure in ("delay", "slew"):
            values = np.array(data[figure], dtype=float)
            lower, median, upper = np.quantile(values, [stats.LOWER_PROBABILITY, 0.5, stats.UPPER_PROBABILITY])
            found.append((title, figure, values, (float(lower), float(median), float(upper), values.size)))
    return found


def spice_rows(sets):
    """Tails of every slice of every set against the large sample's empirical points"""
    rows, worst = [], {}
    for title, figure, values, (large_lower, large_median, large_upper, large_count) in sets:
        for count in SLICES:
            slices = [values[start:start + count] for start in range(0, values.size - count + 1, count)]
            if not slices:
                continue
            skewness = [float(scipy_stats.skew(part, bias=False)) for part in slices]
            share = float(np.mean([value > stats.threshold(count) for value in skewness]))
            for method in METHODS:
                lower, upper, fitted, failed = [], [], 0, 0
                for part, value in zip(slices, skewness):
                    try:
                        low, high, used = written_tails(method, part, value)
                    except ValueError:
                        failed += 1
                        continue
                    lower.append(low)
                    upper.append(high)
                    fitted += used
                lower, upper = np.array(lower), np.array(upper)
                ratio = upper / large_upper
                worst[title, figure, count, method] = (float(ratio.max()), int(np.sum(ratio > FLOOR_FACTOR)))
                rows.append([title, figure, count, len(slices), method, percent(share), failed,
                             f"{large_lower:.4g}", f"{np.median(lower):.4g}", f"{large_upper:.4g}",
                             f"{np.median(upper):.4g}", f"{ratio.min():.2f}", f"{ratio.max():.2f}",
                             int(np.sum(ratio > FLOOR_FACTOR))])
                print(f"    {title} {figure} {count}: {method:16s} median tails {np.median(lower):.4g} and "
                      f"{np.median(upper):.4g} against {large_lower:.4g} and {large_upper:.4g}, upper over "
                      f"the large sample's {ratio.min():.2f} to {ratio.max():.2f}", flush=True)
    return rows, worst


def ci_rows():
    """Tails of the CI floor sets against their own extreme samples"""
    data = json.loads((REFERENCE_DIR / "ci_floor_sets.json").read_text())
    rows, ratios = [], {method: [] for method in METHODS}
    for entry in data["sets"]:
        values = np.array(entry["samples"], dtype=float)
        skewness = float(scipy_stats.skew(values, bias=False))
        name = f"{entry['cell'].split('__')[-1]} {entry['pin']} {entry['output_edge']}, {entry['point']}"
        for method in METHODS:
            try:
                lower, upper, used = written_tails(method, values, skewness)
                cells = [f"{lower:.4g}", f"{upper:.4g}", f"{upper / values.max():.2f}", "log-normal" if used else "normal"]
                ratios[method].append(upper / values.max())
            except ValueError:
                cells = ["failed"] * 4
            rows.append([name, entry["figure"], method, f"{values.min():.4g}", f"{values.max():.4g}"] + cells)
    return rows, ratios, data["commit"]


def main():
    start_wall = time.time()
    start_cpu = time.process_time()
    settings = [Setting(s, shift, count) for count in COUNTS for s in LOG_SIGMAS for shift in SHIFTS]
    settings += [Setting(None, 0.0, count) for count in COUNTS]

    # Run every setting
    fit_rows, written_rows = [], []
    totals = {method: [0, 0, 0] for method in METHODS}
    scores = {method: [] for method in METHODS}
    for number, setting in enumerate(settings):
        result = run(setting, TRIALS, number)
        share = float(np.mean(result["lognormal"]))
        print(f"{number + 1}/{len(settings)} {setting.name}, {setting.count} samples: "
              f"log-normal form in {100 * share:.1f} % of {TRIALS} trials", flush=True)
        for method in METHODS:
            fit = summary(setting, result, method, result["lognormal"])
            written = summary(setting, result, method, np.ones(TRIALS, dtype=bool))
            failed, normal = result[method][2], result[method][3]
            totals[method][0] += int(np.sum(failed))
            totals[method][1] += int(np.sum(result["lognormal"]))
            totals[method][2] += int(np.sum(normal))
            label = [setting.name, setting.count, method]
            if fit is None:
                fit_rows.append(label + [percent(share)] + ["n/a"] * 7)
            else:
                fit_rows.append(label + [percent(share), percent(fit["failed"]), percent(fit["normal"]),
                                         percent(fit["lower median"]), percent(fit["lower 95"]),
                                         percent(fit["upper median"]), percent(fit["upper 95"]),
                                         percent(fit["negative"])])
            written_rows.append(label + [percent(written["lower median"]), percent(written["lower 95"]),
                                         percent(written["upper median"]), percent(written["upper 95"]),
                                         f"{setting.truth()[1]:.3f}", percent(written["negative"]),
                                         written["positive"]])
            scores[method].append((setting, share, written))
            print(f"    {method:16s} failed {int(np.sum(failed)):4d}, normal {int(np.sum(normal)):4d}, written lower "
                  f"{percent(written['lower median'])} / {percent(written['lower 95'])} %, upper "
                  f"{percent(written['upper median'])} / {percent(written['upper 95'])} %, negative lower tails "
                  f"{percent(written['negative'])} %", flush=True)

    # Repeat the quoted setting at its own trial count
    log_sigma, shift, count = REFERENCE
    reference = Setting(log_sigma, shift, count)
    result = run(reference, REFERENCE_TRIALS, len(settings))
    _, true_lower, true_upper = reference.truth()
    quoted = {}
    for method in METHODS:
        lower, upper, failed, normal = result[method]
        keep = result["lognormal"] & ~failed
        lower_error, upper_error = errors(reference, lower[keep], upper[keep])
        quoted[method] = {
            "failed": int(np.sum(failed)),
            "normal": int(np.sum(normal)),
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
        print(f"    {method:16s} failed {figures['failed']}, normal {figures['normal']}, negative lower tails "
              f"{percent(figures['negative'])} %, median tails {percent(figures['lower'])} % and "
              f"{percent(figures['upper'])} % of the true quantile, {percent(figures['lower scaled'])} % and "
              f"{percent(figures['upper scaled'])} % of its distance", flush=True)

    # Run the Monte Carlo sets
    print("Monte Carlo sets of the project's decks", flush=True)
    sets = load_sets()
    spice, worst = spice_rows(sets)
    ci, ci_ratios, commit = ci_rows()

    cpu = time.process_time() - start_cpu
    wall = time.time() - start_wall
    true_skewness = (math.exp(log_sigma ** 2) + 2) * math.sqrt(math.expm1(log_sigma ** 2))
    chosen = quoted[CHOSEN]
    skewed = quoted[LOG_SKEWNESS]
    moments = quoted[MOMENTS]
    profile = quoted[PROFILE]

    # Compare modified moments with the log skewness fit
    versus = [(ours, theirs) for ours, theirs in zip(scores[MODIFIED], scores[LOG_SKEWNESS])
              if ours[0].log_sigma is not None and ours[1] >= 0.9]
    upper_worse = sum(ours[2]["upper 95"] > theirs[2]["upper 95"] for ours, theirs in versus)
    upper_low = min(ours[2]["upper median"] for ours, _ in versus)
    upper_low_theirs = min(theirs[2]["upper median"] for _, theirs in versus)
    lower_better = sum(ours[2]["lower 95"] < theirs[2]["lower 95"] for ours, theirs in versus)
    medians = {}
    for method in METHODS:
        used = [written for setting, share, written in scores[method] if share >= 0.9]
        both = [entry["lower median"] for entry in used] + [entry["upper median"] for entry in used]
        medians[method] = f"{percent(min(both))} % and {percent(max(both))} %"

    # Summarise the floor sets
    floor_keys = [key for key in worst if key[1] == "slew" and "0.60 V" in key[0] and key[2] == 50]
    floor = {method: max(worst[key][0] for key in floor_keys if key[3] == method) for method in METHODS}
    floor_misses = {method: sum(worst[key][1] for key in floor_keys if key[3] == method) for method in METHODS}
    floor_slices = sum(len(range(0, values.size - 50 + 1, 50)) for title, figure, values, _ in sets
                       if figure == "slew" and "0.60 V" in title)
    ci_worst = {method: max(ci_ratios[method]) if ci_ratios[method] else math.nan for method in METHODS}
    ci_over = {method: sum(ratio > FLOOR_FACTOR for ratio in ci_ratios[method]) for method in METHODS}

    # Write the page
    design = (
        "bisdat fits a shifted log-normal by modified moments wherever the sample skewness exceeds 2 "
        "sqrt(6/N), and otherwise writes the mean -/+ 3 sigma. The fit keeps the sample mean and the "
        "sigma (N-1), and it places the smallest sample x(1) at the expected least of N standard normal "
        "samples on the log scale, so that c + exp(mu + s E[Z(1:N)]) = x(1). The shift c then lies below "
        "the smallest sample for every log-sigma s. Where no positive log-sigma fits, because (mean - "
        "x(1)) / sigma is at least -E[Z(1:N)], the normal form is written. The sample skewness, which is "
        "biased low and noisy at 50 to 200 samples, is used only to choose the form.")
    pure = (
        "The first part draws samples of known log-normals and normals and compares four fits with the "
        "true 0.135 % and 99.865 % quantiles. The ``moments`` fit matches the sample mean, sigma and "
        "skewness. The ``log skewness`` fit, which bisdat used up to commit 4e6799b, takes the shift below "
        "the smallest sample at which the logarithms of the samples less the shift have zero sample "
        "skewness. The ``profile`` fit takes the shift of the highest profile likelihood over the same scan "
        "of shifts, above the first valley next to the smallest sample. Both log fits then take the mean "
        "and the sigma (N-1) of the logarithms. The ``modified moments`` fit is "
        "``bisdat.stats.lognormal_fit`` itself. The log-normals have a scale of 1, log-sigmas of "
        f"{', '.join(map(str, LOG_SIGMAS))} and shifts of -0.5 and +0.5, and the normals have a mean of 1 "
        f"and a sigma of {NORMAL_SIGMA}. Every setting runs {TRIALS:,} trials at 50 and at 200 samples with "
        "its own fixed seed, and every method sees the same draws. An error is the distance of a tail from "
        "the true median less the true distance, over the true distance, so a positive error is a tail too "
        "far out. The tables give the median of the signed error and the 95th percentile of its size. "
        "Negative lower tails are counted among the trials whose samples are all positive, and note that "
        "the true lower tail itself is negative for a shift of -0.5 at log-sigmas of 0.4 and above. The "
        "fits do not change under a shift or a scale of the samples, so the two shifts of one log-sigma "
        "differ only by their draws and by the sign of their tails.")
    quoted_text = (
        f"At log-sigma {log_sigma}, no shift and 50 samples, {REFERENCE_TRIALS:,} further trials give a "
        f"median sample skewness of {reference_skewness:.2f} against a true {true_skewness:.2f}. There the "
        "share of negative lower tails and the medians of the lower and upper tail less the true quantile, "
        "over the true quantile itself, are "
        f"{reference_figures(moments)} for the moment fit, {reference_figures(skewed)} for the log skewness "
        f"fit, {reference_figures(profile)} for the profile fit and {reference_figures(chosen)} for modified "
        f"moments, which fell back to the normal form in {chosen['normal']} of those trials.")
    worse = (
        "On pure log-normals modified moments are worse than the log skewness fit in the upper tail, "
        "which they put too close in. Where the log-normal form is used in at least 90 % of the trials, "
        f"the median upper error of modified moments reaches {percent(upper_low)} % against "
        f"{percent(upper_low_theirs)} % for the log skewness fit, and the 95th percentile of their upper "
        f"error is the larger in {upper_worse} of those {len(versus)} settings. In the lower tail they have "
        f"the smaller 95th percentile in {lower_better} of them. Over all those settings the median errors of modified moments lie "
        f"between {medians[MODIFIED]}, against {medians[LOG_SKEWNESS]} for the log skewness fit, "
        f"{medians[PROFILE]} for the profile fit and {medians[MOMENTS]} for the moment fit. The log "
        f"skewness fit failed in {totals[LOG_SKEWNESS][0]}, the profile fit in {totals[PROFILE][0]} and "
        f"modified moments in {totals[MODIFIED][0]} of {totals[MODIFIED][1]:,} fits, and modified moments "
        f"fell back to the normal form in {totals[MODIFIED][2]}.")
    why = (
        "The second part runs the same methods on Monte Carlo sets of the project's own decks, which "
        "pure log-normals do not describe. Output slews at 0.60 V sit in a tight group at a hard floor "
        "with a long upper tail. There the log skewness fit puts the shift just below the smallest sample "
        "and writes an upper tail several times too far out, which is why bisdat uses modified moments. "
        "Every set is cut into slices of 50 and of 200 samples in sample order, and each slice's written "
        "tails (the fit above the threshold, otherwise the mean -/+ 3 sigma) are compared with the "
        "empirical 0.135 % and 99.865 % points of the large sample of the same point. For the two INV "
        "points of the reference run the large sample is the 5,000-sample reference deck and the slices "
        "come from the project's own 200 samples of another seed. The two 1,000-sample sets are their "
        "own large sample, so their empirical points are close to the second smallest and second largest "
        "sample and carry sampling error of their own. Over the "
        f"{floor_slices} slices of 50 of the 0.60 V slew sets, the largest upper tail over the large "
        f"sample's 99.865 % point is {floor[MODIFIED]:.2f} for modified moments against "
        f"{floor[LOG_SKEWNESS]:.2f} for the log skewness fit, and {floor_misses[MODIFIED]} and "
        f"{floor_misses[LOG_SKEWNESS]} slices lie beyond {FLOOR_FACTOR:g} times it.")
    ci_text = (
        f"The last table holds the eight 50-sample sets of the CI sample (commit {commit}) whose log "
        "skewness fit gave a model sigma outside the 99.9 % chi-square interval of the sample sigma. "
        "They have no large sample, so the upper tail is given over the largest of the 50 samples. The "
        f"largest such ratio is {ci_worst[MODIFIED]:.2f} for modified moments, with {ci_over[MODIFIED]} "
        f"set above {FLOOR_FACTOR:g}, against {ci_worst[LOG_SKEWNESS]:.2f} and {ci_over[LOG_SKEWNESS]} "
        "sets for the log skewness fit.")
    text = ["Tail fit study", "==============", "",
            textwrap.fill(f"This page is generated by ``{COMMAND}``, run from the top of the checkout, and is "
                          f"written anew by every run. The run took {cpu:.0f} s of CPU ({wall:.0f} s wall) "
                          "on one core.", width=100),
            "", textwrap.fill(design, width=100), "",
            "Known distributions", "-------------------", "",
            textwrap.fill(pure, width=100), "", textwrap.fill(quoted_text, width=100), "",
            textwrap.fill(worse, width=100), ""]
    text += table("Tails of the log-normal fits, over the trials that use the log-normal form (percent)",
                  ["Distribution", "N", "Method", "Log-normal form", "Fit failed", "Normal fallback",
                   "Lower median", "Lower 95th", "Upper median", "Upper 95th", "Negative lower tails"],
                  fit_rows, [20, 4, 11, 8, 7, 7, 8, 8, 8, 8, 8])
    text.append("")
    text += table("Tails written, over every trial (normal form below the threshold, failed fits left out, percent)",
                  ["Distribution", "N", "Method", "Lower median", "Lower 95th", "Upper median", "Upper 95th",
                   "True lower tail", "Negative lower tails", "All-positive trials"],
                  written_rows, [22, 5, 11, 8, 8, 8, 8, 8, 8, 8])
    text += ["", "Monte Carlo sets", "----------------", "", textwrap.fill(why, width=100), ""]
    text += table("Tails written for slices of the project's Monte Carlo sets against the large sample (ns)",
                  ["Set", "Figure", "N", "Slices", "Method", "Log-normal form (%)", "Failed", "Large lower",
                   "Median lower", "Large upper", "Median upper", "Least upper ratio", "Greatest upper ratio",
                   f"Above {FLOOR_FACTOR:g} times"],
                  spice, [18, 5, 4, 4, 10, 6, 4, 7, 7, 7, 7, 6, 6, 5])
    text += ["", textwrap.fill(ci_text, width=100), ""]
    text += table("Tails written for the CI floor sets (ns)",
                  ["Set", "Figure", "Method", "Smallest", "Largest", "Lower tail", "Upper tail",
                   "Upper over largest", "Form"],
                  ci, [24, 8, 12, 8, 8, 8, 8, 8, 8])
    PAGE.write_text("\n".join(text) + "\n")
    print(f"wrote {PAGE} in {cpu:.0f} s of CPU, {wall:.0f} s wall")


if __name__ == "__main__":
    main()
