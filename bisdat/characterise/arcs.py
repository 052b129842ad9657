"""Arc tables: batching, measurement, refinement and unseen points"""

import logging
from dataclasses import dataclass

from bisdat import decks, grid, netlist
from bisdat.characterise.context import RETRIES, T_START, corner_name, tag

log = logging.getLogger("bisdat")

# Arc bound of the specification, and the refinement target of half of it
ARC_PCT = 5.0
ARC_PS = 2.0
TARGET_PCT = ARC_PCT / 2
TARGET_PS = ARC_PS / 2

# Copies per arc deck, taken in order of slew so that each deck's edges end close together
COPIES = 150

# Load of the fanout-of-four inverter in F, about four inverter inputs
FO4_LOAD = 10e-15

# Drain capacitance of a small cell's own output in F, which bounds its fastest edge
OWN_LOAD = 2e-15

# An output edge of fewer time steps than this is measured too coarsely to keep
MIN_STEPS = 5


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
    """Transient time after the slowest ramp for the outputs to cross their thresholds,
    from the fanout-of-four inverter's slowest slew scaled to the largest load"""
    slowest = max(context.fo4[variant, supply].values())
    return max(3.0 * slowest * max(loads) / context.capacitance(FO4_LOAD), 20.0 * slowest)


def step(context, variant: str, supply: float, load: float) -> float:
    """Largest time step: a tenth of the fastest output edge expected at this load"""
    fastest = min(context.fo4[variant, supply].values())
    fo4_load = context.capacitance(FO4_LOAD)
    return fastest * min(load + context.capacitance(OWN_LOAD), fo4_load) / fo4_load / 10.0


def arc_decks(context, groups, factor: float):
    """Decks of at most COPIES points, taken in order of load and then slew, so that one
    deck's time step suits all of its copies"""
    deck_list, owners = [], []
    t_start = context.time(T_START)
    for (name, supply, arc), (tables, points) in groups.items():
        ordered = sorted(points, key=lambda point: (point[2], point[1], point[0]))
        for first in range(0, len(ordered), COPIES):
            chunk = ordered[first:first + COPIES]
            ramps = [decks.ramp_time(slew, context.header, edge) for edge, slew, _ in chunk]
            loads = [load for *_, load in chunk]
            variant = tables[0].variant
            stop = t_start + max(ramps) + settle(context, variant, supply, loads) * factor
            time_step = step(context, variant, supply, min(loads)) / factor
            side = "-".join(f"{pin}{level}" for pin, level in arc.side)
            deck_list.append(decks.arc_deck(
                f"arc-{name}-{arc.pin}-{arc.output}-{side}-{tag(supply)}-{first // COPIES}",
                context.setting(supply), context.subckts[name], context.deck_path(context.netlists[name]), arc,
                chunk, t_start, stop, time_step))
            owners.append(((name, supply, arc), tables, chunk, time_step))
    return deck_list, owners


def measure(context, tables: list[Table], wanted=None):
    """Measure every missing point of the tables, or the points that wanted(table) names,
    one deck per arc"""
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
    factor = 1.0
    for attempt in range(RETRIES + 1):
        if not groups:
            return
        deck_list, owners = arc_decks(context, groups, factor)
        results = context.run(deck_list)
        retry, errors = {}, {}
        for (group_key, group_tables, points, time_step), result in zip(owners, results):
            failed_points = retry.get(group_key, (None, []))[1]
            if result.error:
                errors[group_key] = result.tail()
                failed_points.extend(points)
                retry[group_key] = (group_tables, failed_points)
                continue
            for index, (edge, slew, load) in enumerate(points):
                delay = result.values.get(f"delay{index}")
                slew_out = result.values.get(f"slew{index}")
                if delay is None or slew_out is None or context.time(slew_out) < MIN_STEPS * time_step:
                    failed_points.append((edge, slew, load))
                    continue
                for table in group_tables:
                    if table.edge == edge:
                        table.grid.measured[grid.key(slew, load)] = (
                            context.time(delay), context.time(slew_out) / context.header.slew_derate_from_library)
            if failed_points:
                retry[group_key] = (group_tables, failed_points)
        groups = retry
        factor *= 2
    for group_key, (group_tables, points) in groups.items():
        for table in group_tables:
            if any(edge == table.edge for edge, _, _ in points):
                table.status = "fail"
                if group_key in errors:
                    table.note = (f"ngspice run failed after {RETRIES} longer and finer runs: "
                                  f"{errors[group_key]}")
                    continue
                table.note = (f"{len(points)} points did not settle or resolve after {RETRIES} "
                              f"longer and finer runs, "
                              f"first at {context.units.where(points[0][1], points[0][2])}")


def characterise_arcs(context) -> list[Table]:
    tables = make_tables(context)
    target_bound = context.time(TARGET_PS * 1e-12)
    for number in range(grid.PASSES + 1):
        open_tables = [table for table in tables if table.status == "open"]
        if not open_tables:
            break
        log.info("pass %d: %d tables open", number, len(open_tables))
        measure(context, open_tables)
        for table in open_tables:
            if table.status != "open":
                continue
            slew_intervals, load_intervals = table.grid.misses(TARGET_PCT, target_bound)
            if not slew_intervals and not load_intervals:
                table.status = "ok"
            elif number == grid.PASSES:
                table.status = "miss"
            else:
                table.grid.split(slew_intervals, load_intervals)
    for table in tables:
        if table.status in ("ok", "miss"):
            table.worst = in_ps(context, table.grid.worst_error(TARGET_PCT, target_bound))
        if table.status == "miss":
            _, absolute, relative, (s, l, kind) = table.worst
            table.note = (f"{kind} between points misses half the arc bound after {grid.PASSES} passes: "
                          f"{relative:.2f} % ({absolute:.2f} ps) at {context.units.where(s, l)}")

    # judge the refined tables at fixed unseen points against the arc bound itself
    refined = [table for table in tables if table.status == "ok"]
    log.info("unseen points: %d tables", len(refined))
    measure(context, refined, lambda table: table.grid.unseen())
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
