"""Table grids and refinement"""

import bisect
from math import isfinite, prod
from dataclasses import dataclass, field

# Refinement stops after this many passes of centre checks
PASSES = 4

# Least drop of the worst centre miss per pass that an early stop assumes for the passes left, and
# the drop below which a miss counts as not fallen (a step in the delay leaves the same miss beside
# it after every halving, equal to rounding)
MIN_DROP = 2.0
NO_FALL = 1.01


def stop_early(history, passes: int) -> str | None:
    """Why a table should stop refining now, from the worst centre excess measured after each
    pass so far (pass 0 first), or None while its last drop could still bring it in"""
    if not history:
        raise ValueError("no worst centre excess measured yet")
    if len(history) > passes + 1:
        raise ValueError(f"{len(history)} worst centre excesses for {passes} passes")
    for excess in history:
        if isinstance(excess, bool) or not isinstance(excess, (int, float)) or not isfinite(excess) or excess < 0:
            raise ValueError(f"worst centre excess {excess!r} is not a finite excess")

    number = len(history) - 1
    miss = history[-1]
    if number == 0 or miss <= 1.0:
        return None

    # a miss that did not fall stops at once
    previous = history[-2]
    drop = previous / miss
    if drop < NO_FALL:
        return (f"went from {previous:.3g} to {miss:.3g} times the target in pass {number}, a drop of "
                f"{drop:.3g}, so it did not fall")

    # Repeat the last drop over the passes left, but never less than twofold: halving the
    # interval around a kink halves its miss, and a kink's miss falls by 1.5 to 4 from pass to
    # pass depending on where it sits, so one slow pass says little about the next.
    left = passes - number
    try:
        reach = miss / max(drop, MIN_DROP) ** left
    except OverflowError:
        reach = 0.0
    if reach <= 1.0:
        return None
    return (f"went from {previous:.3g} to {miss:.3g} times the target in pass {number}, a drop of "
            f"{drop:.3g} that over the {left} passes left would reach {reach:.3g} times")


def bilinear(x_index, y_index, table, x: float, y: float) -> float:
    """Liberty table lookup: linear in each axis, extrapolated from the end intervals"""

    def bracket(index, value):
        if len(index) < 2:
            raise ValueError("an index needs at least two values")
        position = bisect.bisect_right(index, value) - 1
        return min(max(position, 0), len(index) - 2)

    i = bracket(x_index, x)
    j = bracket(y_index, y)
    x0, x1 = x_index[i], x_index[i + 1]
    y0, y1 = y_index[j], y_index[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def error(value: float, reference: float) -> tuple[float, float]:
    """Absolute error in the table's units and relative error in percent"""
    absolute = abs(value - reference)
    relative = 100.0 * abs(value - reference) / abs(reference) if reference else float("inf")
    return absolute, relative


def within(value: float, reference: float, pct: float, bound: float) -> bool:
    """Inside pct percent or inside the absolute bound, in the table's units"""
    absolute, relative = error(value, reference)
    return absolute <= bound or relative <= pct


def midpoint(low: float, high: float) -> float:
    return 0.5 * (low + high)


def key(x: float, y: float) -> tuple[float, float]:
    return (round(x, 9), round(y, 9))


@dataclass
class Grid:
    """Index of one edge of one arc; each point holds (delay, slew) in ns"""

    slews: list[float]
    loads: list[float]
    measured: dict = field(default_factory=dict)

    def points(self):
        return [(s, l) for s in self.slews for l in self.loads]

    def checks(self):
        """Rectangle centres: (i, j, slew, load)"""
        return [(i, j, midpoint(self.slews[i], self.slews[i + 1]), midpoint(self.loads[j], self.loads[j + 1]))
                for i in range(len(self.slews) - 1) for j in range(len(self.loads) - 1)]

    def unseen(self):
        """Fixed points of the first, middle and last rectangle along each axis, a third of the way
        in slew and two thirds in load, so that neither a grid point nor a centre check holds them"""

        def rectangles(index):
            return sorted({0, (len(index) - 1) // 2, len(index) - 2})

        return [(self.slews[i] + (self.slews[i + 1] - self.slews[i]) / 3.0,
                 self.loads[j] + 2.0 * (self.loads[j + 1] - self.loads[j]) / 3.0)
                for i in rectangles(self.slews) for j in rectangles(self.loads)]

    def missing(self):
        wanted = self.points() + [(s, l) for _, _, s, l in self.checks()]
        return [point for point in dict.fromkeys(key(*p) for p in wanted) if point not in self.measured]

    def table(self, column: int):
        return [[self.measured[key(s, l)][column] for l in self.loads] for s in self.slews]

    def curvature(self, table, i: int, j: int) -> tuple[float, float]:
        """Error of linear interpolation at the centre of rectangle (i, j) along each axis alone,
        estimated from a quadratic through three neighbouring grid points"""

        def estimate(index, values, k):
            first = min(max(k - 1, 0), len(index) - 3) if len(index) >= 3 else None
            if first is None:
                return 0.0
            x = index[first:first + 3]
            y = values[first:first + 3]
            middle = midpoint(index[k], index[k + 1])
            quadratic = sum(y[a] * prod((middle - x[b]) / (x[a] - x[b]) for b in range(3) if b != a)
                            for a in range(3))
            return abs(quadratic - midpoint(values[k], values[k + 1]))

        along_slew = max(estimate(self.slews, [row[col] for row in table], i) for col in (j, j + 1))
        along_load = max(estimate(self.loads, table[row], j) for row in (i, i + 1))
        return along_slew, along_load

    def misses(self, pct: float, bound: float):
        """Intervals of each axis to split: a missed centre splits the axis whose curvature
        explains it, and both when neither dominates"""
        tables = [self.table(0), self.table(1)]
        split_slews, split_loads = set(), set()
        for i, j, s, l in self.checks():
            direct = self.measured[key(s, l)]
            for table, value in zip(tables, direct):
                if within(bilinear(self.slews, self.loads, table, s, l), value, pct, bound):
                    continue
                along_slew, along_load = self.curvature(table, i, j)
                if along_slew >= 0.5 * along_load:
                    split_slews.add(i)
                if along_load >= 0.5 * along_slew:
                    split_loads.add(j)
        return sorted(split_slews), sorted(split_loads)

    def split(self, slew_intervals, load_intervals):
        new_slews = [midpoint(self.slews[i], self.slews[i + 1]) for i in slew_intervals]
        new_loads = [midpoint(self.loads[j], self.loads[j + 1]) for j in load_intervals]
        self.slews = sorted(self.slews + new_slews)
        self.loads = sorted(self.loads + new_loads)

    def worst_error(self, pct: float, bound: float, points=None):
        """Worst of the centre checks, or of the given points, against a bound in percent and in
        the table's units: (excess, absolute error, percent, (slew, load, table))"""
        tables = [self.table(0), self.table(1)]
        worst = None
        if points is None:
            points = [(s, l) for _, _, s, l in self.checks()]
        for s, l in points:
            direct = self.measured[key(s, l)]
            for column, table in enumerate(tables):
                estimate = bilinear(self.slews, self.loads, table, s, l)
                absolute, relative = error(estimate, direct[column])
                # rank by how far past the bound a check is
                excess = min(absolute / bound, relative / pct)
                if worst is None or excess > worst[0]:
                    worst = (excess, absolute, relative, (s, l, ("delay", "slew")[column]))
        return worst

    def earlier_excess(self, slews, loads, pct: float, bound: float) -> float:
        """Worst excess of an earlier index of this grid over its own centres and this grid's"""
        earlier = Grid(list(slews), list(loads), self.measured)
        points = [(s, l) for _, _, s, l in earlier.checks() + self.checks()]
        return earlier.worst_error(pct, bound, points)[0]
