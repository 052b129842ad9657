"""Held-out sigma check"""

import logging
import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numpy
from scipy import stats as distributions

from bisdat import grid, netlist
from bisdat.characterise import montecarlo

log = logging.getLogger("bisdat")

# The whole list is judged at this confidence, each comparison at 1 - (1 - CONFIDENCE) / k
CONFIDENCE = 0.99

FIGURES = ("delay", "slew")


class HeldOutError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """A point that no table holds: an interval of the table's starting index and a fraction
    across it, per axis"""

    cell: str
    variant: str
    pin: str
    edge: str          # output edge
    supply: float
    slew: tuple[int, float]
    load: tuple[int, float]
    kind: str
    sign_change: bool = False

    @property
    def name(self) -> str:
        return (f"{netlist.liberty_name(self.cell, self.variant)}/{self.pin}/{self.edge}/{self.supply:.2f} V "
                f"slew {self.slew[0]}+{self.slew[1]:g} load {self.load[0]}+{self.load[1]:g}")


@dataclass
class Comparison:
    point: Point
    figure: str
    where: tuple[float, float] | None = None
    first_count: int = 0
    second_count: int = 0
    table_sigma: float = math.nan
    second_sigma: float = math.nan
    low: float = math.nan
    high: float = math.nan
    problem: str = ""

    @property
    def ratio(self) -> float:
        return (self.table_sigma / self.second_sigma) ** 2

    @property
    def passed(self) -> bool:
        return not self.problem and self.low <= self.ratio <= self.high


def list_path() -> Path:
    return Path(str(resources.files("bisdat") / "configs" / "heldout.toml"))


def read_points(path: Path | None = None) -> list[Point]:
    path = Path(path) if path else list_path()
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise HeldOutError(f"held-out point list {path}: {error}") from None
    entries = data.get("point")
    if not isinstance(entries, list) or not entries or set(data) != {"point"}:
        raise HeldOutError(f"held-out point list {path}: needs [[point]] entries and nothing else")
    found = []
    keys = {"cell", "variant", "pin", "edge", "supply", "slew", "load", "kind", "sign_change"}
    for number, entry in enumerate(entries, start=1):
        where = f"held-out point list {path}, point {number}"
        if set(entry) - keys or not {"cell", "variant", "pin", "edge", "supply", "slew", "load", "kind"} <= set(entry):
            raise HeldOutError(f"{where}: keys must be {sorted(keys)}, sign_change optional")
        for axis in ("slew", "load"):
            value = entry[axis]
            if (not isinstance(value, list) or len(value) != 2 or not isinstance(value[0], int)
                    or isinstance(value[1], bool) or not isinstance(value[1], (int, float)) or not 0 < value[1] < 1):
                raise HeldOutError(f"{where}: {axis} must be [interval, fraction strictly between 0 and 1]")
        if entry["edge"] not in ("rise", "fall"):
            raise HeldOutError(f"{where}: edge must be rise or fall")
        found.append(Point(entry["cell"], entry["variant"], entry["pin"], entry["edge"], float(entry["supply"]),
                           (entry["slew"][0], float(entry["slew"][1])), (entry["load"][0], float(entry["load"][1])),
                           entry["kind"], bool(entry.get("sign_change", False))))
    return found


def interval(first_count: int, second_count: int, comparisons: int, confidence: float = CONFIDENCE):
    """Two-sided interval of the variance ratio of two normal samples of one sigma"""
    if first_count < 2 or second_count < 2 or comparisons < 1:
        raise HeldOutError(f"no F interval for {first_count} and {second_count} samples and {comparisons} comparisons")
    alpha = (1.0 - confidence) / comparisons
    low = distributions.f.ppf(alpha / 2, first_count - 1, second_count - 1)
    high = distributions.f.ppf(1 - alpha / 2, first_count - 1, second_count - 1)
    return float(low), float(high)


def sigma(values) -> float:
    """Sample standard deviation (N - 1) of the second run, computed here apart from bisdat.stats"""
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise HeldOutError(f"second run values {values!r} are not numbers") from None
    if array.ndim != 1 or array.size < 2 or not numpy.all(numpy.isfinite(array)):
        raise HeldOutError(f"{array.size} samples, or samples that are not finite, give no sigma")
    value = float(numpy.std(array, ddof=1))
    if value == 0:
        raise HeldOutError(f"the {array.size} samples of the second run are all equal")
    return value


def find_table(tables, point: Point):
    name = netlist.liberty_name(point.cell, point.variant)
    for table in tables:
        if (table.name == name and table.arc.pin == point.pin and table.arc.output_edge(table.edge) == point.edge
                and math.isclose(table.supply, point.supply, abs_tol=1e-9)):
            return table
    return None


def locate(context, table, point: Point) -> tuple[float, float]:
    """The point's slew and load, from the table's starting index"""
    kit_name = netlist.CELLS[table.cell][0]
    slews, loads = context.kit.table_index(kit_name)
    start_slews = [slew * context.ratios[table.variant, table.supply][table.edge] for slew in slews]
    found = []
    for axis, index, (number, fraction) in (("slew", start_slews, point.slew), ("load", list(loads), point.load)):
        if not 0 <= number < len(index) - 1:
            raise HeldOutError(f"{point.name}: {axis} interval {number} is outside the index of {len(index)} values")
        found.append(index[number] + fraction * (index[number + 1] - index[number]))
    return found[0], found[1]


def problems(table, point: Point, slew: float, load: float) -> str:
    """Why a point cannot judge the table's sigma, or nothing"""
    if table.lvf is None:
        return "the table has no Monte Carlo spread"
    if any(grid.key(slew, 0)[0] == grid.key(value, 0)[0] for value in table.grid.slews):
        return f"the table's index holds its slew {slew:.6g}"
    if any(grid.key(0, load)[1] == grid.key(0, value)[1] for value in table.grid.loads):
        return f"the table's index holds its load {load:.6g}"
    if point.sign_change:
        i = min(max(0, sum(value <= slew for value in table.grid.slews) - 1), len(table.grid.slews) - 2)
        j = min(max(0, sum(value <= load for value in table.grid.loads) - 1), len(table.grid.loads) - 2)
        delays = [table.grid.measured[grid.key(table.grid.slews[a], table.grid.loads[b])][0]
                  for a in (i, i + 1) for b in (j, j + 1)]
        if not min(delays) < 0 < max(delays):
            return (f"listed where the nominal delay changes sign, but the delays around it run from "
                    f"{min(delays):.6g} to {max(delays):.6g}")
    return ""


def check_sigma(context, tables, points: list[Point] | None = None) -> list[Comparison]:
    """Compare the written sigma at every listed point of the run's supplies with a second Monte
    Carlo run of another seed and SECOND_SAMPLES samples"""
    points = read_points() if points is None else points
    chosen = [point for point in points
              if any(math.isclose(point.supply, supply, abs_tol=1e-9) for supply in context.config.supplies)
              and point.cell in context.config.cells and point.variant in context.config.variants]
    if not chosen:
        raise HeldOutError(f"no held-out point lies at the run's cells, variants and supplies "
                           f"({', '.join(f'{supply:.3f}' for supply in context.config.supplies)} V)")
    comparisons, requests = [], {}
    for point in chosen:
        table = find_table(tables, point)
        if table is None:
            comparisons += [Comparison(point, figure, problem="no table of this arc and supply was characterised")
                            for figure in FIGURES]
            continue
        slew, load = locate(context, table, point)
        problem = problems(table, point, slew, load)
        if problem:
            comparisons += [Comparison(point, figure, (slew, load), problem=problem) for figure in FIGURES]
            continue
        label = f"held-out {point.slew[0]}+{point.slew[1]:g} {point.load[0]}+{point.load[1]:g}"
        request = montecarlo.Request(table, label, slew, load, montecarlo.SECOND_SAMPLES,
                                     montecarlo.identity(table, label) + ", second run")
        requests[point] = request
        comparisons += [Comparison(point, figure, (slew, load)) for figure in FIGURES]
    montecarlo.simulate(context, list(requests.values()), "held-out sigma")

    # judge each figure of each point
    count = len(comparisons)
    for comparison in comparisons:
        if comparison.problem:
            continue
        request = requests[comparison.point]
        table = request.table
        slew, load = comparison.where
        if request.failure:
            comparison.problem = f"second run: {request.failure}"
            continue
        column = FIGURES.index(comparison.figure)
        written = grid.bilinear(table.grid.slews, table.grid.loads, table.lvf[comparison.figure]["std_dev"], slew, load)
        judge(comparison, written, context.config.samples, [value[column] for value in request.values], count)
    return comparisons


def judge(comparison: Comparison, written: float, first_count: int, values, count: int) -> Comparison:
    """Fill one comparison: the written sigma, taken over first_count samples, against the sigma of
    the second run's values, at the confidence that count comparisons share"""
    comparison.first_count = first_count
    comparison.second_count = len(values)
    comparison.table_sigma = written
    try:
        comparison.second_sigma = sigma(values)
        comparison.low, comparison.high = interval(first_count, len(values), count)
    except HeldOutError as error:
        comparison.problem = str(error)
        return comparison
    if not (math.isfinite(written) and written > 0):
        comparison.problem = f"written sigma {written!r} is not a positive number"
    return comparison


def report_lines(context, comparisons: list[Comparison]) -> list[str]:
    count = len(comparisons)
    lines = [f"Sigma written in the Liberty at {len({c.point for c in comparisons})} points that no table's index "
             f"holds, against a second Monte Carlo run of another seed and {montecarlo.SECOND_SAMPLES} samples. "
             f"The ratio of the two variances must lie inside the two-sided F interval at "
             f"{100 * (1 - (1 - CONFIDENCE) / count):.3f} % for each of the {count} comparisons, "
             f"{100 * CONFIDENCE:g} % for the whole list.", "",
             "| Point | Kind | Figure | Slew | Load | N1 | N2 | Written sigma | Second sigma | Ratio | Interval "
             "| Doubled sigma | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for comparison in comparisons:
        where = ["", ""] if comparison.where is None else [f"{comparison.where[0]:.6g}", f"{comparison.where[1]:.6g}"]
        if comparison.problem:
            lines.append(f"| {comparison.point.name} | {comparison.point.kind} | {comparison.figure} | "
                         + " | ".join(where) + f" | | | | | | | | failed: {comparison.problem} |")
            continue
        doubled = 4 * comparison.ratio
        lines.append(
            f"| {comparison.point.name} | {comparison.point.kind} | {comparison.figure} | " + " | ".join(where)
            + f" | {comparison.first_count} | {comparison.second_count} | {comparison.table_sigma:.6g} | "
              f"{comparison.second_sigma:.6g} | {comparison.ratio:.4f} | {comparison.low:.4f} to "
              f"{comparison.high:.4f} | {'inside' if comparison.low <= doubled <= comparison.high else 'outside'} | "
              f"{'passed' if comparison.passed else 'failed'} |")
    return lines
