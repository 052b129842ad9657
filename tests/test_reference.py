"""Fitted tails against the reference run"""

import copy
import functools
import importlib.util
import json
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest
from scipy import stats as distributions

from bisdat import stats

CASES = Path(__file__).resolve().parent / "cases" / "reference"

# The whole list is judged at this confidence, each comparison at 1 - (1 - CONFIDENCE) / k
CONFIDENCE = 0.99

FIGURES = ("delay", "slew")
TAILS = ("lower", "upper")

# Resamples of the fit and their seed
RESAMPLES = 400
BOOTSTRAP_SEED = 20250


def load_generator():
    spec = importlib.util.spec_from_file_location("run_reference", CASES / "run_reference.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generator = load_generator()
POINTS = tuple(generator.POINTS)
COMPARISONS = len(POINTS) * len(FIGURES) * len(TAILS)


class FixtureError(ValueError):
    pass


class CheckError(ValueError):
    pass


def fixture_path(name: str) -> Path:
    return CASES / f"inv_{name}.json"


def is_number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def numbers_of(where: str, values, count: int, ascending: bool = False) -> list[float]:
    if not isinstance(values, list) or len(values) != count or not all(is_number(value) for value in values):
        raise FixtureError(f"{where} must be a list of {count} finite numbers")
    if ascending and any(later < earlier for earlier, later in zip(values, values[1:])):
        raise FixtureError(f"{where} is not in ascending order")
    return [float(value) for value in values]


def entry(data, where: str, key: str):
    if not isinstance(data, dict) or key not in data:
        raise FixtureError(f"{where} has no {key}")
    return data[key]


def check_fixture(data, name: str, path) -> dict:
    """The fixture's fields, their types and counts, and its point"""
    where = f"reference fixture {path}"
    for key in ("command", "comment"):
        text = entry(data, where, key)
        if not isinstance(text, str) or "run_reference.py" not in text:
            raise FixtureError(f"{where}: {key} must name the command that made it")

    # point
    point = entry(data, where, "point")
    supply, edge, label = generator.POINTS[name]
    if (not is_number(entry(point, where, "supply")) or not math.isclose(point["supply"], supply)
            or entry(point, where, "input_edge") != edge or entry(point, where, "label") != label):
        raise FixtureError(f"{where}: point is not {supply} V, input {edge}, {label}")

    # reference run
    reference = entry(data, where, "reference")
    count = entry(reference, where, "count")
    if count != generator.SAMPLES or isinstance(count, bool):
        raise FixtureError(f"{where}: reference count {count!r} is not the run's {generator.SAMPLES}")
    if entry(reference, where, "instances") != 2 * count:
        raise FixtureError(f"{where}: {reference['instances']!r} device instances do not hold {count} INV copies")
    for figure in FIGURES:
        moments = entry(reference, where, figure)
        for key in ("mean", "sigma", "skewness", "median", "lower_empirical", "upper_empirical"):
            if not is_number(entry(moments, where, key)):
                raise FixtureError(f"{where}: reference {figure} {key} is not a finite number")
        smallest = numbers_of(f"{where}: reference {figure} smallest", entry(moments, where, "smallest"),
                              generator.KEPT, True)
        largest = numbers_of(f"{where}: reference {figure} largest", entry(moments, where, "largest"),
                             generator.KEPT, True)
        if not (smallest[-1] <= largest[0] and smallest[0] <= moments["median"] <= largest[-1]
                and smallest[0] <= moments["mean"] <= largest[-1] and moments["sigma"] > 0):
            raise FixtureError(f"{where}: reference {figure} extremes and moments disagree")

    # project run and its nominal
    project = entry(data, where, "project")
    if entry(project, where, "count") != generator.PROJECT_SAMPLES:
        raise FixtureError(f"{where}: project count {project['count']!r} is not {generator.PROJECT_SAMPLES}")
    for figure in FIGURES:
        numbers_of(f"{where}: project {figure}", entry(project, where, figure), generator.PROJECT_SAMPLES)
    nominal = entry(data, where, "nominal")
    for figure in FIGURES:
        if not is_number(entry(nominal, where, figure)):
            raise FixtureError(f"{where}: nominal {figure} is not a finite number")
    return data


def read_fixture(path, name: str) -> dict:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise FixtureError(f"reference fixture {path}: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FixtureError(f"reference fixture {path}: {error}") from None
    return check_fixture(data, name, path)


@functools.cache
def fixture(name: str) -> dict:
    return read_fixture(fixture_path(name), name)


def bootstrap(samples, nominal: float, resamples: int = RESAMPLES, seed: int = BOOTSTRAP_SEED) -> dict[str, float]:
    """Standard deviation of each fitted tail over resamples of the samples, with replacement"""
    values = numpy.asarray(samples, dtype=float)
    generator_state = numpy.random.default_rng(seed)
    tails = {tail: [] for tail in TAILS}
    for _ in range(resamples):
        fit = stats.spread(values[generator_state.integers(0, values.size, values.size)], nominal)
        tails["lower"].append(fit.lower_tail)
        tails["upper"].append(fit.upper_tail)
    return {tail: float(numpy.std(found, ddof=1)) for tail, found in tails.items()}


@functools.cache
def fitted(name: str, figure: str):
    """The fit of the project's samples and its bootstrap spread per tail"""
    data = fixture(name)
    samples, nominal = data["project"][figure], data["nominal"][figure]
    return stats.spread(samples, nominal), bootstrap(samples, nominal)


@dataclass(frozen=True)
class Limits:
    low: float
    high: float
    reference: tuple[float, float]
    ranks: tuple[int, int]
    spread: float
    z: float
    # chance of a miss: outer sample, inner sample, and the inner sample's and the bootstrap's shares
    misses: tuple[float, float, float, float]


def limits(moments: dict, count: int, tail: str, spread: float, comparisons: int = COMPARISONS,
           kept: int = generator.KEPT) -> Limits:
    """Interval in which a fitted tail must lie, from the reference's extremes and the fit's
    bootstrap spread. Each comparison may fail a correct fit with probability alpha = 0.01 / k.
    The reference holds the true 3-sigma quantile between its outermost sample and the sample of
    inner rank r, and the fit lies within z bootstrap standard deviations of the quantile that it
    estimates. The chance that no reference sample lies beyond the quantile, (1 - p)^n, is taken
    from alpha first. What is left is split evenly: the rank r is the least whose binomial chance
    of r or more samples beyond the quantile is at most half of it, and z is the normal quantile
    that leaves the other half outside both sides. The fitted tail passes when it lies between
    the outermost sample less z bootstrap deviations and the rank-r sample plus z of them (for
    the upper tail, mirrored), so a correct fit fails with probability at most alpha."""
    if tail not in TAILS:
        raise CheckError(f"tail {tail!r} is neither lower nor upper")
    if not (isinstance(count, int) and count > 0 and is_number(spread) and spread >= 0):
        raise CheckError(f"no limits from {count!r} reference samples and a bootstrap spread of {spread!r}")
    alpha = (1.0 - CONFIDENCE) / comparisons
    probability = stats.LOWER_PROBABILITY if tail == "lower" else 1.0 - stats.UPPER_PROBABILITY
    outer_miss = float(distributions.binom.pmf(0, count, probability))
    if outer_miss >= alpha:
        raise CheckError(f"{count} reference samples leave no sample beyond the {tail} 3-sigma quantile "
                         f"{100 * outer_miss:.3g} % of the time, more than the {100 * alpha:.3g} % of a comparison, "
                         f"so they cannot bound the tail from outside")
    rest = alpha - outer_miss
    rank = next((rank for rank in range(1, count + 1)
                 if distributions.binom.sf(rank - 1, count, probability) <= rest / 2), None)
    if rank is None or rank > kept:
        raise CheckError(f"the inner limit of the {tail} tail needs sample rank {rank} from the end, and the fixture "
                         f"keeps {kept}")
    inner_miss = float(distributions.binom.sf(rank - 1, count, probability))
    z = float(distributions.norm.isf(rest / 4))
    if tail == "lower":
        extremes = moments["smallest"]
        outer, inner = extremes[0], extremes[rank - 1]
        low, high = outer - z * spread, inner + z * spread
        reference = (outer, inner)
    else:
        extremes = moments["largest"]
        outer, inner = extremes[-1], extremes[-rank]
        low, high = inner - z * spread, outer + z * spread
        reference = (inner, outer)
    return Limits(low, high, reference, (1, rank), spread, z, (outer_miss, inner_miss, rest / 2, rest / 2))


def inside(value: float, bounds: Limits) -> bool:
    if not is_number(value):
        raise CheckError(f"fitted tail {value!r} is not a finite number")
    return bounds.low <= value <= bounds.high


def comparison_limits(name: str, figure: str, tail: str) -> tuple[float, Limits]:
    data = fixture(name)
    fit, spreads = fitted(name, figure)
    value = fit.lower_tail if tail == "lower" else fit.upper_tail
    return value, limits(data["reference"][figure], data["reference"]["count"], tail, spreads[tail])


# Comparisons that miss with the fit in bisdat.stats when this list was last measured, each with
# its figures; strict, so that a fit that comes inside fails here until it is taken off
MISSES = {}


def cases():
    found = []
    for name in POINTS:
        for figure in FIGURES:
            for tail in TAILS:
                reason = MISSES.get((name, figure, tail))
                marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
                found.append(pytest.param(name, figure, tail, marks=marks, id=f"{name}-{figure}-{tail}"))
    return found


# A fitted tail must lie within z bootstrap deviations of the reference's interval for the true
# quantile, from its outermost sample to its sample of inner rank r (see limits)
@pytest.mark.parametrize("name, figure, tail", cases())
def test_fitted_tail_lies_inside_reference_interval(name, figure, tail):
    value, bounds = comparison_limits(name, figure, tail)
    print(f"{name} {figure} {tail}: fitted {value:.6g}, limits {bounds.low:.6g} to {bounds.high:.6g} "
          f"(reference {bounds.reference[0]:.6g} to {bounds.reference[1]:.6g}, ranks {bounds.ranks}, "
          f"bootstrap sigma {bounds.spread:.4g}, z {bounds.z:.3f})")
    assert inside(value, bounds), \
        f"fitted {tail} {figure} tail {value:.6g} outside {bounds.low:.6g} to {bounds.high:.6g}"


@pytest.mark.parametrize("name", POINTS)
def test_fixture_count_matches_run(name):
    data = fixture(name)
    assert data["reference"]["count"] == generator.SAMPLES
    assert data["reference"]["instances"] == generator.SAMPLES * 2
    assert len(data["project"]["delay"]) == len(data["project"]["slew"]) == generator.PROJECT_SAMPLES
    for figure in FIGURES:
        assert len(data["reference"][figure]["smallest"]) == len(data["reference"][figure]["largest"]) == generator.KEPT


def test_confidence_per_comparison():
    assert COMPARISONS == 8
    for tail in TAILS:
        bounds = comparison_limits(POINTS[0], "delay", tail)[1]
        outer, inner, inner_share, bootstrap_share = bounds.misses
        assert outer + inner_share + bootstrap_share == pytest.approx((1 - CONFIDENCE) / COMPARISONS)
        assert inner <= inner_share
        assert bounds.ranks[0] == 1 and 1 < bounds.ranks[1] <= generator.KEPT


@pytest.mark.parametrize("name", POINTS)
@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("tail", TAILS)
def test_tail_just_inside_and_past_each_limit(name, figure, tail):
    _, bounds = comparison_limits(name, figure, tail)
    margin = 1e-9 * (bounds.high - bounds.low)
    assert inside(bounds.low + margin, bounds)
    assert inside(bounds.high - margin, bounds)
    assert not inside(bounds.low - margin, bounds)
    assert not inside(bounds.high + margin, bounds)


@pytest.mark.parametrize("figure", FIGURES)
def test_lower_tail_at_twice_its_distance_fails_at_skewed_point(figure):
    moments = fixture("0v60")["reference"][figure]
    doubled = moments["median"] - 2 * (moments["median"] - moments["lower_empirical"])
    _, bounds = comparison_limits("0v60", figure, "lower")
    assert not inside(doubled, bounds)


def test_too_few_reference_samples_cannot_bound_a_tail():
    moments = fixture("0v60")["reference"]["delay"]
    with pytest.raises(CheckError, match="cannot bound the tail from outside"):
        limits(moments, 2500, "lower", 1.0)
    with pytest.raises(CheckError, match="keeps 5"):
        limits(moments, generator.SAMPLES, "upper", 1.0, kept=5)


def test_tail_that_is_not_a_number_fails():
    _, bounds = comparison_limits("1v80", "delay", "upper")
    for value in (math.nan, math.inf, None):
        with pytest.raises(CheckError):
            inside(value, bounds)


def test_bootstrap_repeats_with_its_seed():
    samples = fixture("1v80")["project"]["delay"][:50]
    nominal = fixture("1v80")["nominal"]["delay"]
    assert bootstrap(samples, nominal, 20) == bootstrap(samples, nominal, 20)
    assert bootstrap(samples, nominal, 20) != bootstrap(samples, nominal, 20, BOOTSTRAP_SEED + 1)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(FixtureError):
        read_fixture(tmp_path / "inv_0v60.json", "0v60")


def test_truncated_fixture_fails(tmp_path):
    text = fixture_path("0v60").read_text()
    path = tmp_path / "inv_0v60.json"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(FixtureError):
        read_fixture(path, "0v60")


def garbled(change):
    data = copy.deepcopy(fixture("0v60"))
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data["reference"].update(count=generator.SAMPLES - 1),
    lambda data: data["reference"].update(count=str(generator.SAMPLES)),
    lambda data: data["reference"].update(instances=2 * generator.SAMPLES - 2),
    lambda data: data["reference"]["delay"]["smallest"].pop(),
    lambda data: data["reference"]["slew"]["largest"].__setitem__(3, "x"),
    lambda data: data["reference"]["delay"]["smallest"].__setitem__(0, math.nan),
    lambda data: data["reference"]["delay"].pop("median"),
    lambda data: data["project"]["delay"].pop(),
    lambda data: data["project"].update(count=199),
    lambda data: data["nominal"].update(slew=None),
    lambda data: data["point"].update(supply=1.8),
    lambda data: data.update(command=""),
    lambda data: data.pop("reference"),
], ids=["count", "count-text", "instances", "short-extremes", "text-extreme", "nan-extreme", "no-median",
        "short-project", "project-count", "no-nominal", "other-point", "no-command", "no-reference"])
def test_garbled_fixture_fails(change):
    with pytest.raises(FixtureError):
        check_fixture(garbled(change), "0v60", "garbled")


@pytest.mark.parametrize("end", ["smallest", "largest"])
@pytest.mark.parametrize("ascending", [True, False])
def test_extremes_in_both_orders(end, ascending):
    data = copy.deepcopy(fixture("0v60"))
    values = data["reference"]["delay"][end]
    low, high = min(values[0], values[1]), max(values[0], values[1])
    assert low < high
    values[0], values[1] = (low, high) if ascending else (high, low)
    if ascending:
        check_fixture(data, "0v60", "ascending")
    else:
        with pytest.raises(FixtureError, match="ascending"):
            check_fixture(data, "0v60", "descending")
