"""Arc tables: batching, measurement, refinement and unseen points"""

import logging
import math
from dataclasses import dataclass, field

from bisdat import decks, grid, netlist
from bisdat.characterise.context import RETRIES, T_START, corner_name, tag

log = logging.getLogger("bisdat")

# Arc bound of the specification, and the refinement target of half of it
ARC_PCT = 5.0
ARC_PS = 2.0
TARGET_PCT = ARC_PCT / 2
TARGET_PS = ARC_PS / 2

# Copies per arc deck at most. A deck holds copies whose own time steps lie within a factor of
# DECK_SPAN, and so do their transient lengths, so that no copy runs far finer or longer than it
# needs.
COPIES = 150
DECK_SPAN = 2.0

# A small cell's fastest output edge at load C, with a step at its input, is no shorter than the
# fanout-of-four inverter's faster slew times (C + EDGE_OWN) / EDGE_LOAD. Every copy of the CI
# sample at 1.80 V and 0.60 V lies above this line, the baseline INV at 0.60 V by a factor of 1.2.
EDGE_OWN = 0.5e-15
EDGE_LOAD = 25e-15

# An output edge is also no shorter than this share of the input ramp: the CI sample's output
# slews were at least 0.047 of their full input ramp.
RAMP_SHARE = 0.025

# Time steps across the fastest output edge and the input ramp. In one 150-copy INV deck of the CI
# sample at 0.60 V, output slews of 6 to 8 steps were up to 0.39 % off the same deck at an eight
# times finer step, of 10 to 12 steps 0.24 % and of 16 to 20 steps 0.08 %.
EDGE_STEPS = 16
RAMP_STEPS = 16

# A measured output edge of fewer steps than this runs again at a step of its own slew over
# EDGE_STEPS
MIN_STEPS = 10

# Settling time after the slowest ramp, in slowest fanout-of-four slews: at least SETTLE_MIN, and
# one per SETTLE_LOAD of load and own output. The CI sample's outputs ended within 0.53 slews per
# fF of load plus 1 fF.
SETTLE_MIN = 4.0
SETTLE_OWN = 1e-15
SETTLE_LOAD = 1.7e-15


@dataclass
class Table:
    """One input edge of one arc at one supply"""

    cell: str
    variant: str
    name: str
    arc: decks.Arc
    edge: str
    supply: float
    temperature: float
    grid: grid.Grid
    status: str = "open"
    note: str = ""
    worst: tuple | None = None
    unseen: tuple | None = None
    steps: dict = field(default_factory=dict)
    checked: list = field(default_factory=list)
    # worst centre excess after each pass, and why refinement stopped early
    history: list[float] = field(default_factory=list)
    stopped: str = ""
    lvf: dict | None = None

    @property
    def label(self) -> str:
        out_edge = self.arc.output_edge(self.edge)
        return f"{self.name}/{self.arc.pin}->{self.arc.output}/{out_edge}/{self.corner}"

    @property
    def corner(self) -> str:
        return corner_name(self.supply, self.temperature)


def make_tables(context) -> list[Table]:
    tables = []
    for supply in context.config.supplies:
        for cell in context.config.cells:
            kit_name, inputs, functions = netlist.CELLS[cell][:3]
            slews, loads = context.kit.table_index(kit_name)
            for variant in context.config.variants:
                if (variant, supply) in context.unscaled:
                    continue
                name = netlist.liberty_name(cell, variant)
                for arc in decks.arcs(inputs, functions):
                    for edge in ("rise", "fall"):
                        scaled = [slew * context.ratios[variant, supply][edge] for slew in slews]
                        tables.append(Table(cell, variant, name, arc, edge, supply, context.config.temperature,
                                            grid.Grid(scaled, list(loads))))
    return tables


def settle(context, variant: str, supply: float, loads) -> float:
    """Transient time after the slowest ramp for every output to cross its thresholds"""
    slowest = max(context.fo4[variant, supply].values())
    load = (max(loads) + context.capacitance(SETTLE_OWN)) / context.capacitance(SETTLE_LOAD)
    return slowest * max(SETTLE_MIN, load)


def copy_step(context, variant: str, supply: float, point, spread: float = 1.0) -> float:
    """Largest time step for one copy (input edge, index slew, load): a share of its input ramp
    and of the fastest output edge possible at its load and ramp. spread is how many times faster
    than nominal a sample may switch."""
    edge, slew, load = point
    fastest = min(context.fo4[variant, supply].values())
    ramp = decks.ramp_time(slew, context.header, edge)
    output = max(fastest * (load + context.capacitance(EDGE_OWN)) / context.capacitance(EDGE_LOAD),
                 RAMP_SHARE * ramp)
    return min(output / EDGE_STEPS, ramp / RAMP_STEPS) / spread


def copy_length(context, variant: str, supply: float, point) -> float:
    """Transient time one copy needs after its input edge starts"""
    edge, slew, load = point
    return decks.ramp_time(slew, context.header, edge) + settle(context, variant, supply, [load])


def chunks(points, own_step, own_length):
    """Copies of alike step and length, each within a factor DECK_SPAN, in decks of at most
    COPIES, fastest first"""
    def band(value):
        return math.floor(math.log(value) / math.log(DECK_SPAN))

    buckets = {}
    for point in points:
        buckets.setdefault((band(own_step(point)), band(own_length(point))), []).append(point)
    found = []
    for bucket in sorted(buckets):
        ordered = sorted(buckets[bucket], key=lambda point: (own_step(point), point[2], point[1], point[0]))
        found += [ordered[first:first + COPIES] for first in range(0, len(ordered), COPIES)]
    return found


def arc_decks(context, groups, lengths=None, limits=None, finer: float = 1.0):
    """Decks of alike copies (see chunks). lengths scales a point's settling time and limits caps
    its step (both by (group key, point)); finer divides every step."""
    lengths = lengths or {}
    limits = limits or {}
    deck_list, owners = [], []
    t_start = context.time(T_START)
    for (name, supply, arc), (tables, points) in groups.items():
        variant = tables[0].variant

        def own_step(point):
            rule = copy_step(context, variant, supply, point)
            return min(rule, limits.get(((name, supply, arc), point), rule))

        def own_length(point):
            return copy_length(context, variant, supply, point) * lengths.get(((name, supply, arc), point), 1.0)

        for number, chunk in enumerate(chunks(points, own_step, own_length)):
            ramps = [decks.ramp_time(slew, context.header, edge) for edge, slew, _ in chunk]
            loads = [load for *_, load in chunk]
            length = max(lengths.get(((name, supply, arc), point), 1.0) for point in chunk)
            stop = t_start + max(ramps) + settle(context, variant, supply, loads) * length
            time_step = min(own_step(point) for point in chunk) / finer
            side = "-".join(f"{pin}{level}" for pin, level in arc.side)
            deck_list.append(decks.arc_deck(
                f"arc-{name}-{arc.pin}-{arc.output}-{side}-{tag(supply)}-{number}",
                context.setting(supply), context.subckts[name], context.deck_path(context.netlists[name]), arc,
                chunk, t_start, stop, time_step))
            owners.append(((name, supply, arc), tables, chunk, time_step))
    return deck_list, owners


def measure(context, tables: list[Table], wanted=None, finer: float = 1.0, stage: str = "arcs"):
    """Measure every missing point of the tables, or the points that wanted(table) names, one
    deck per arc. A copy that did not settle runs again twice as long, one whose output edge
    spans too few steps again at a step of its own, and one whose run failed both."""
    groups = {}
    for table in tables:
        entry = groups.setdefault((table.name, table.supply, table.arc), ([], []))
        entry[0].append(table)
        if wanted is None:
            points = table.grid.missing()
        else:
            points = [point for point in wanted(table) if grid.key(*point) not in table.grid.measured]
        entry[1].extend((table.edge, s, l) for s, l in points)
    groups = {k: v for k, v in groups.items() if v[1]}
    # a point measured before is measured again no coarser than its recorded step
    lengths, limits = {}, {}
    for group_key, (group_tables, points) in groups.items():
        for table in group_tables:
            for point in points:
                recorded = table.steps.get(grid.key(point[1], point[2]))
                if point[0] == table.edge and recorded is not None:
                    limits[group_key, point] = recorded
    for attempt in range(RETRIES + 1):
        if not groups:
            return
        deck_list, owners = arc_decks(context, groups, lengths, limits, finer)
        label = stage if not attempt else f"{stage}, longer or finer runs {attempt}"
        results = context.run(deck_list, label, [group_key[1] for group_key in groups])
        retry, errors = {}, {}
        for (group_key, group_tables, points, time_step), result in zip(owners, results):
            failed_points = retry.get(group_key, (None, []))[1]
            if result.error:
                errors[group_key] = result.tail()
                failed_points.extend(points)
                for point in points:
                    lengths[group_key, point] = 2.0 * lengths.get((group_key, point), 1.0)
                    limits[group_key, point] = time_step / 2.0 * finer
                retry[group_key] = (group_tables, failed_points)
                continue
            for index, point in enumerate(points):
                edge, slew, load = point
                delay = result.values.get(f"delay{index}")
                slew_out = result.values.get(f"slew{index}")
                if delay is None or slew_out is None:
                    failed_points.append(point)
                    lengths[group_key, point] = 2.0 * lengths.get((group_key, point), 1.0)
                    continue
                if context.time(slew_out) < MIN_STEPS * time_step:
                    failed_points.append(point)
                    limits[group_key, point] = context.time(slew_out) / EDGE_STEPS * finer
                    continue
                for table in group_tables:
                    if table.edge == edge:
                        table.grid.measured[grid.key(slew, load)] = (
                            context.time(delay), context.time(slew_out) / context.header.slew_derate_from_library)
                        table.steps[grid.key(slew, load)] = time_step
            if failed_points:
                retry[group_key] = (group_tables, failed_points)
        groups = retry
    for group_key, (group_tables, points) in groups.items():
        for table in group_tables:
            if any(edge == table.edge for edge, _, _ in points):
                table.status = "fail"
                if group_key in errors:
                    table.note = (f"ngspice run failed after {RETRIES} longer and finer runs: "
                                  f"{errors[group_key]}")
                    continue
                table.note = (f"{len(points)} points did not settle or resolve after {RETRIES} "
                              f"longer or finer runs, "
                              f"first at {context.units.where(points[0][1], points[0][2])}")


def characterise_arcs(context) -> list[Table]:
    tables = make_tables(context)
    target_bound = context.time(TARGET_PS * 1e-12)
    earlier = {}
    for number in range(grid.PASSES + 1):
        open_tables = [table for table in tables if table.status == "open"]
        if not open_tables:
            break
        log.info("pass %d: %d tables open", number, len(open_tables))
        measure(context, open_tables, stage=f"arcs pass {number}")
        for table in open_tables:
            if table.status != "open":
                continue
            slew_intervals, load_intervals = table.grid.misses(TARGET_PCT, target_bound)
            if not slew_intervals and not load_intervals:
                table.status = "ok"
                continue
            table.history.append(table.grid.worst_error(TARGET_PCT, target_bound)[0])
            if number == grid.PASSES:
                table.status = "miss"
                continue

            # judge the last drop on the new centres too, because the earlier table's worst was
            # taken over fewer points and a new centre often finds it worse than that
            if number:
                table.history[-2] = table.grid.earlier_excess(*earlier[id(table)], TARGET_PCT, target_bound)
            table.stopped = grid.stop_early(table.history, grid.PASSES) or ""
            if table.stopped:
                table.status = "miss"
                continue
            earlier[id(table)] = (list(table.grid.slews), list(table.grid.loads))
            table.grid.split(slew_intervals, load_intervals)
        stopped = [table for table in open_tables if table.stopped]
        if stopped:
            log.info("pass %d: %d tables stopped early", number, len(stopped))
    for table in tables:
        if table.status in ("ok", "miss"):
            table.worst = in_ps(context, table.grid.worst_error(TARGET_PCT, target_bound))
        if table.status == "miss":
            _, absolute, relative, (s, l, kind) = table.worst
            figure = f"{relative:.2f} % ({absolute:.2f} ps) at {context.units.where(s, l)}"
            if table.stopped:
                table.note = (f"{kind} between points misses half the arc bound after pass "
                              f"{len(table.history) - 1} of {grid.PASSES}: {figure}, stopped early because "
                              f"its worst centre {table.stopped}")
            else:
                table.note = f"{kind} between points misses half the arc bound after {grid.PASSES} passes: {figure}"

    # judge the refined tables at fixed unseen points against the arc bound itself
    refined = [table for table in tables if table.status == "ok"]
    log.info("unseen points: %d tables", len(refined))
    measure(context, refined, lambda table: table.grid.unseen(), stage="unseen points")
    for table in refined:
        if table.status == "ok":
            judge_unseen(context, table)
    return tables


def in_ps(context, worst):
    """A worst error with its absolute part in ps"""
    excess, absolute, relative, where = worst
    return excess, context.units.ps(absolute), relative, where


def judge_unseen(context, table: Table):
    arc_bound = context.time(ARC_PS * 1e-12)
    table.unseen = in_ps(context, table.grid.worst_error(ARC_PCT, arc_bound, table.grid.unseen()))
    excess, absolute, relative, (s, l, kind) = table.unseen
    if excess > 1.0:
        table.status = "miss"
        table.note = (f"{kind} at an unseen point misses the arc bound: {relative:.2f} % "
                      f"({absolute:.2f} ps) at {context.units.where(s, l)}")
