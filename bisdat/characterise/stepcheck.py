"""Time step check at table corners and least-resolved points"""

import logging
import math
from dataclasses import dataclass, replace

from bisdat import decks, grid
from bisdat.characterise import arcs

log = logging.getLogger("bisdat")

# The checked copies run again at this many times finer a step, and must agree within a fifth of
# the refinement target
FINER = 4
STEP_PCT = arcs.TARGET_PCT / 5
STEP_PS = arcs.TARGET_PS / 5

COLUMNS = ("delay", "slew")


@dataclass
class Comparison:
    """One value of one table at its own step and at the finer one"""

    table: arcs.Table
    slew: float
    load: float
    kind: str
    coarse: float
    fine: float | None
    step: float

    def excess(self, bound: float) -> float:
        """How far past the check's bound the two values lie, in units of the bound; a value the
        finer run did not measure is infinitely far"""
        if self.fine is None or not math.isfinite(self.fine) or not math.isfinite(self.coarse):
            return math.inf
        absolute, relative = grid.error(self.coarse, self.fine)
        return min(absolute / bound, relative / STEP_PCT)


def corners(table: arcs.Table) -> list[tuple[float, float]]:
    slews, loads = table.grid.slews, table.grid.loads
    return [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


def recorded(table: arcs.Table) -> list[tuple[float, float]]:
    """The grid points, each with the step it was measured at"""
    points = table.grid.points()
    missing = [point for point in points if grid.key(*point) not in table.steps]
    if missing:
        raise ValueError(f"{table.label}: no time step recorded at {missing[0]}")
    return points


def fewest_ramp_steps(context, table: arcs.Table) -> tuple[float, float]:
    return min(recorded(table), key=lambda point: decks.ramp_time(point[0], context.header, table.edge)
               / table.steps[grid.key(*point)])


def fewest_edge_steps(table: arcs.Table) -> tuple[float, float]:
    return min(recorded(table), key=lambda point: table.grid.measured[grid.key(*point)][1]
               / table.steps[grid.key(*point)])


def checked_points(context, table: arcs.Table) -> list[tuple[float, float]]:
    """The corners, and the grid points with the fewest steps across their input ramp and across
    their measured output edge, which can lie inside the table"""
    found = corners(table) + [fewest_ramp_steps(context, table), fewest_edge_steps(table)]
    return list(dict.fromkeys(found))


def finer_tables(context, tables: list[arcs.Table]) -> list[arcs.Table]:
    """A copy of each table that holds its checked points only, with the steps they were measured at"""
    copies = []
    for table in tables:
        points = checked_points(context, table)
        shadow = grid.Grid(sorted({s for s, _ in points}), sorted({l for _, l in points}))
        copies.append(replace(table, grid=shadow, status="open", note="", checked=points,
                              steps={grid.key(*point): table.steps[grid.key(*point)] for point in points}))
    return copies


def compare(tables: list[arcs.Table], finer: list[arcs.Table]) -> list[Comparison]:
    found = []
    for table, shadow in zip(tables, finer):
        for slew, load in shadow.checked:
            point = grid.key(slew, load)
            coarse = table.grid.measured[point]
            fine = shadow.grid.measured.get(point)
            for column, kind in enumerate(COLUMNS):
                found.append(Comparison(table, slew, load, kind, coarse[column],
                                        None if fine is None else fine[column], table.steps[point]))
    return found


def worst(comparisons: list[Comparison], bound: float) -> Comparison | None:
    result = None
    for comparison in comparisons:
        if result is None or comparison.excess(bound) > result.excess(bound):
            result = comparison
    return result


def check_steps(context, tables: list[arcs.Table]) -> tuple[list[Comparison], list[Comparison]]:
    """Run the checked points of every written table again at a four times finer step: every
    comparison, and those that miss"""
    written = [table for table in tables if table.status == "ok"]
    finer = finer_tables(context, written)
    log.info("step check: %d points of %d tables at a %d times finer step",
             sum(len(table.checked) for table in finer), len(finer), FINER)
    arcs.measure(context, finer, lambda table: table.checked, finer=FINER, stage="step check")
    bound = context.time(STEP_PS * 1e-12)
    comparisons = compare(written, finer)
    return comparisons, [comparison for comparison in comparisons if comparison.excess(bound) > 1.0]


def report_lines(context, comparisons: list[Comparison], misses: list[Comparison]) -> list[str]:
    bound = context.time(STEP_PS * 1e-12)
    lines = [f"The corners of every written table, and its grid points with the fewest steps across their",
             f"input ramp and across their output edge, were run again at a {FINER} times finer step, and",
             f"each delay and slew must agree within {STEP_PCT:g} % or {STEP_PS:g} ps.", ""]
    if not comparisons:
        return lines + ["No table was written, so no point was compared, and the check fails."]
    tables = len({comparison.table.label for comparison in comparisons})
    lines.append(f"{len(comparisons)} values at {len(comparisons) // 2} points of {tables} tables compared, "
                 f"{len(misses)} missed.")
    lines += ["", "| Table | Worst point | Value | Step (ps) | At its step | At the finer step | Difference |",
              "|---|---|---|---|---|---|---|"]
    by_table = {}
    for comparison in comparisons:
        by_table.setdefault(comparison.table.label, []).append(comparison)
    for label, group in by_table.items():
        found = worst(group, bound)
        lines.append(f"| {label} | {context.units.where(found.slew, found.load)} | {found.kind} | "
                     f"{context.units.ps(found.step):.4g} | {value_text(context, found.coarse)} | "
                     f"{value_text(context, found.fine)} | {difference_text(context, found)} |")
    return lines


def value_text(context, value) -> str:
    return "not measured" if value is None else f"{context.units.ps(value):.6g} ps"


def difference_text(context, comparison: Comparison) -> str:
    if comparison.fine is None:
        return "not measured"
    absolute, relative = grid.error(comparison.coarse, comparison.fine)
    return f"{relative:.3f} % ({context.units.ps(absolute):.3g} ps)"


def miss_line(context, comparison: Comparison) -> str:
    return (f"{comparison.table.label}: {comparison.kind} at {context.units.where(comparison.slew, comparison.load)} "
            f"is {value_text(context, comparison.coarse)} at its step and {value_text(context, comparison.fine)} "
            f"at a {FINER} times finer one ({difference_text(context, comparison)})")


def sample_comparisons(point, values) -> list[Comparison]:
    """Comparisons of every sample of one Monte Carlo deck run again at the finer step"""
    return [Comparison(point.table, point.slew, point.load, f"sample {sample} {figure}", coarse, fine, point.step)
            for figure, sample, coarse, fine in values]


def sample_lines(context, checked, problem: str = "") -> list[str]:
    """checked: (point, comparisons, misses, problem) of each Monte Carlo deck run again"""
    if problem or not checked:
        return [f"No Monte Carlo deck could be checked, and the check fails: {problem or 'no deck was chosen'}"]
    bound = context.time(STEP_PS * 1e-12)
    lines = ["At 0.60 V (or the highest supply below it) and at the run's lowest supply, the Monte Carlo deck at",
             "a table corner whose fastest sample spans the fewest steps was run again with its seed at a",
             f"{FINER} times finer step, sample by sample.", ""]
    for point, comparisons, misses, failure in checked:
        where = f"{point.table.label} at its {point.label} corner ({context.units.where(point.slew, point.load)})"
        if failure:
            lines.append(f"- {where}: could not be checked, and the check fails: {failure}")
            continue
        found = worst(comparisons, bound)
        lines.append(f"- {where}: {len(comparisons)} values of {len(comparisons) // 2} samples compared, "
                     f"{len(misses)} missed; the worst is {found.kind}, {value_text(context, found.coarse)} at a step "
                     f"of {context.units.ps(found.step):.4g} ps and {value_text(context, found.fine)} at the finer "
                     f"one ({difference_text(context, found)})")
    return lines
