"""Nominal characterisation"""

import logging
import os
from dataclasses import dataclass, field
from pathlib import Path

from bisdat import decks, grid, netlist
from bisdat.pool import FOLDER_DEPTH, Deck, run_decks

log = logging.getLogger("bisdat")

# Arc bound of the specification, and the refinement target of half of it
ARC_PCT = 5.0
ARC_PS = 2.0
TARGET_PCT = ARC_PCT / 2
TARGET_PS = ARC_PS / 2

# A copy whose output has not settled at the end of its transient, or whose run failed twice, is
# run again with twice the length and half the step, at most this many times, before its point
# counts as failed
RETRIES = 3

# Start of every input edge in s
T_START = 50e-12

# The inverter chain sets every later transient length, so it may double its own length more
# often: a high-Vt PMOS below threshold is slower than the nominal one by three decades or more
FO4_RETRIES = 12

# Input slew of the fanout-of-four chain and its first settling time at the nominal supply, in s
FO4_SLEW = 0.1e-9
FO4_SETTLE = 2e-9

# Copies per arc deck, taken in order of slew so that each deck's edges end close together
COPIES = 150

# Load of the fanout-of-four inverter in F, about four inverter inputs
FO4_LOAD = 10e-15

# Drain capacitance of a small cell's own output in F, which bounds its fastest edge
OWN_LOAD = 2e-15

# Pin capacitance deck: first edge and settling time after each edge at the nominal scale, in s
CAP_START = 0.1e-9
CAP_SETTLE = 10e-9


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


@dataclass
class CellModel:
    name: str
    cell: str
    variant: str
    area: float
    inputs: tuple
    functions: dict
    capacitance: dict = field(default_factory=dict)   # pin -> (rise, fall) pF
    leakage: list = field(default_factory=list)       # (when, nW)
    tables: list = field(default_factory=list)


def corner_name(supply: float, temperature: float) -> str:
    """tt_025C_0v60 for 0.60 V, and the third digit only where it is needed: tt_025C_0v455"""
    millivolts = int(round(supply * 1000))
    degrees = int(round(temperature))
    temperature_text = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    fraction = f"{millivolts % 1000:03d}"
    if fraction.endswith("0"):
        fraction = fraction[:2]
    return f"tt_{temperature_text}C_{millivolts // 1000}v{fraction}"


def _tag(supply: float) -> str:
    return f"{supply:.3f}".replace(".", "v")


class Run:
    def __init__(self, config, kit, build: Path, workers: int, progress: bool = True):
        self.config = config
        self.kit = kit
        self.build = Path(build)
        self.workers = workers
        self.progress = progress
        self.header = kit.header
        self.units = kit.units
        self.netlists = {}
        self.subckts = {}
        self.fo4 = {}
        self.ratios = {}
        self.unscaled = {}

        # bounds in the library's time unit
        self.arc_bound = ARC_PS * 1e-12 / self.units.time
        self.target_bound = TARGET_PS * 1e-12 / self.units.time

    def setting(self, supply: float) -> decks.Setting:
        return decks.Setting(self.kit.model_lib, self.config.temperature, supply, self.header, self.units)

    def time(self, seconds: float) -> float:
        return seconds / self.units.time

    def capacitance(self, farads: float) -> float:
        return farads / self.units.capacitance

    def deck_path(self, path: Path) -> str:
        """A build file as the run folders see it, so that a moved build keeps its cache keys"""
        return os.path.relpath(path, self.build / "runs" / FOLDER_DEPTH)

    def run(self, deck_list: list[Deck]):
        return run_decks(deck_list, self.build / "cache", self.build / "runs", self.workers, self.progress)

    # netlists
    def write_netlists(self):
        self.netlists = netlist.write_netlists(self.kit, self.config.cells, self.config.variants,
                                               self.build / "netlists")
        for cell in self.config.cells:
            for variant in self.config.variants:
                name = netlist.liberty_name(cell, variant)
                self.subckts[name] = netlist.build_subckt(self.kit, cell, variant)

    # slew scale per variant, supply and edge
    def scale_slews(self):
        """Each variant's inverter sets its own scale, because a standard-Vt PMOS slows down far
        less near threshold than the high-Vt one of the baseline"""
        nominal_supply = self.kit.nom_voltage
        supplies = sorted(set(self.config.supplies) | {nominal_supply}, reverse=True)
        for variant in self.config.variants:
            inverter = netlist.liberty_name("INV", variant)
            path = self.build / "netlists" / "fo4" / f"{inverter}.sp"
            path.parent.mkdir(parents=True, exist_ok=True)
            subckt = netlist.build_subckt(self.kit, "INV", variant)
            path.write_text(netlist.netlist_text(subckt))
            for supply in supplies:
                measured = self.fo4_edges(variant, supply, subckt, path)
                if isinstance(measured, str):
                    self.unscaled[variant, supply] = measured
                else:
                    self.fo4[variant, supply] = measured
            for supply in supplies:
                if (variant, supply) in self.unscaled:
                    continue
                if (variant, nominal_supply) in self.unscaled:
                    self.unscaled[variant, supply] = (f"no slew scale, because at the nominal supply the "
                                                      f"{self.unscaled[variant, nominal_supply]}")
                    continue
                nominal = self.fo4[variant, nominal_supply]
                self.ratios[variant, supply] = {edge: self.fo4[variant, supply][edge] / nominal[edge]
                                                for edge in ("rise", "fall")}

    def fo4_edges(self, variant: str, supply: float, subckt, path: Path):
        """Rise and fall slew of the chain's output in library units, or the reason it failed"""
        settle = self.time(FO4_SETTLE) * (self.kit.nom_voltage / supply) ** 3
        errors = 0
        for attempt in range(FO4_RETRIES + 1):
            deck = decks.fo4_deck(f"fo4-{variant}-{_tag(supply)}", self.setting(supply), subckt,
                                  self.deck_path(path), self.time(FO4_SLEW), self.time(T_START), settle)
            result = self.run([deck])[0]
            if result.error:
                errors += 1
                if errors > RETRIES:
                    return f"fanout-of-four run failed {errors} times: {result.tail()}"
            elif not result.failed:
                return {edge: self.time(result.values[edge]) for edge in ("rise", "fall")}
            settle *= 2
        return (f"fanout-of-four output never settled ({result.failed} not measured) after "
                f"{FO4_RETRIES} doublings of the transient")

    # arc tables
    def make_tables(self) -> list[Table]:
        tables = []
        for supply in self.config.supplies:
            for cell in self.config.cells:
                kit_name, inputs, functions = netlist.CELLS[cell][:3]
                slews, loads = self.kit.table_index(kit_name)
                for variant in self.config.variants:
                    if (variant, supply) in self.unscaled:
                        continue
                    name = netlist.liberty_name(cell, variant)
                    for arc in decks.arcs(inputs, functions):
                        for edge in ("rise", "fall"):
                            scaled = [slew * self.ratios[variant, supply][edge] for slew in slews]
                            tables.append(Table(cell, variant, name, arc, edge, supply, self.config.temperature,
                                                grid.Grid(scaled, list(loads))))
        return tables

    def settle(self, variant: str, supply: float, loads) -> float:
        """Transient time after the slowest ramp for the outputs to cross their thresholds,
        from the fanout-of-four inverter's slowest slew scaled to the largest load"""
        slowest = max(self.fo4[variant, supply].values())
        return max(3.0 * slowest * max(loads) / self.capacitance(FO4_LOAD), 20.0 * slowest)

    def step(self, variant: str, supply: float, load: float) -> float:
        """Largest time step: a tenth of the fastest output edge expected at this load"""
        fastest = min(self.fo4[variant, supply].values())
        fo4_load = self.capacitance(FO4_LOAD)
        return fastest * min(load + self.capacitance(OWN_LOAD), fo4_load) / fo4_load / 10.0

    def arc_decks(self, groups, factor: float):
        """Decks of at most COPIES points, taken in order of load and then slew, so that one
        deck's time step suits all of its copies"""
        deck_list, owners = [], []
        t_start = self.time(T_START)
        for (name, supply, arc), (tables, points) in groups.items():
            ordered = sorted(points, key=lambda point: (point[2], point[1], point[0]))
            for first in range(0, len(ordered), COPIES):
                chunk = ordered[first:first + COPIES]
                ramps = [decks.ramp_time(slew, self.header, edge) for edge, slew, _ in chunk]
                loads = [load for *_, load in chunk]
                variant = tables[0].variant
                stop = t_start + max(ramps) + self.settle(variant, supply, loads) * factor
                step = self.step(variant, supply, min(loads)) / factor
                side = "-".join(f"{pin}{level}" for pin, level in arc.side)
                deck_list.append(decks.arc_deck(
                    f"arc-{name}-{arc.pin}-{arc.output}-{side}-{_tag(supply)}-{first // COPIES}",
                    self.setting(supply), self.subckts[name], self.deck_path(self.netlists[name]), arc, chunk,
                    t_start, stop, step))
                owners.append(((name, supply, arc), tables, chunk, step))
        return deck_list, owners

    def measure(self, tables: list[Table], wanted=None):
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
            deck_list, owners = self.arc_decks(groups, factor)
            results = self.run(deck_list)
            retry, errors = {}, {}
            for (group_key, group_tables, points, step), result in zip(owners, results):
                failed_points = retry.get(group_key, (None, []))[1]
                if result.error:
                    errors[group_key] = result.tail()
                    failed_points.extend(points)
                    retry[group_key] = (group_tables, failed_points)
                    continue
                for index, (edge, slew, load) in enumerate(points):
                    delay = result.values.get(f"delay{index}")
                    slew_out = result.values.get(f"slew{index}")
                    # an output edge of fewer than five steps is measured too coarsely to keep
                    if delay is None or slew_out is None or self.time(slew_out) < 5 * step:
                        failed_points.append((edge, slew, load))
                        continue
                    for table in group_tables:
                        if table.edge == edge:
                            table.grid.measured[grid.key(slew, load)] = (
                                self.time(delay), self.time(slew_out) / self.header.slew_derate_from_library)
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
                                  f"first at {self.units.where(points[0][1], points[0][2])}")

    def characterise_arcs(self) -> list[Table]:
        tables = self.make_tables()
        for number in range(grid.PASSES + 1):
            open_tables = [table for table in tables if table.status == "open"]
            if not open_tables:
                break
            log.info("pass %d: %d tables open", number, len(open_tables))
            self.measure(open_tables)
            for table in open_tables:
                if table.status != "open":
                    continue
                slew_intervals, load_intervals = table.grid.misses(TARGET_PCT, self.target_bound)
                if not slew_intervals and not load_intervals:
                    table.status = "ok"
                elif number == grid.PASSES:
                    table.status = "miss"
                else:
                    table.grid.split(slew_intervals, load_intervals)
        for table in tables:
            if table.status in ("ok", "miss"):
                table.worst = self.in_ps(table.grid.worst_error(TARGET_PCT, self.target_bound))
            if table.status == "miss":
                _, absolute, relative, (s, l, kind) = table.worst
                table.note = (f"{kind} between points misses half the arc bound after {grid.PASSES} passes: "
                              f"{relative:.2f} % ({absolute:.2f} ps) at {self.units.where(s, l)}")

        # judge the refined tables at fixed unseen points against the arc bound itself
        refined = [table for table in tables if table.status == "ok"]
        log.info("unseen points: %d tables", len(refined))
        self.measure(refined, lambda table: table.grid.unseen())
        for table in refined:
            if table.status == "ok":
                self.judge_unseen(table)
        return tables

    def in_ps(self, worst):
        """A worst error with its absolute part in ps"""
        excess, absolute, relative, where = worst
        return excess, self.units.ps(absolute), relative, where

    def judge_unseen(self, table: Table):
        table.unseen = self.in_ps(table.grid.worst_error(ARC_PCT, self.arc_bound, table.grid.unseen()))
        excess, absolute, relative, (s, l, kind) = table.unseen
        if excess > 1.0:
            table.status = "miss"
            table.note = (f"{kind} at an unseen point misses the arc bound: {relative:.2f} % "
                          f"({absolute:.2f} ps) at {self.units.where(s, l)}")

    # pin capacitance and leakage
    def characterise_pins(self) -> dict:
        """Per supply and cell: pin capacitance (rise, fall) and leakage per state, in library units"""
        jobs = []
        for supply in self.config.supplies:
            for cell in self.config.cells:
                kit_name, inputs, functions = netlist.CELLS[cell][:3]
                slews, loads = self.kit.table_index(kit_name)
                by_pin = {}
                for arc in decks.arcs(inputs, functions):
                    by_pin.setdefault(arc.pin, arc)
                for variant in self.config.variants:
                    if (variant, supply) in self.unscaled:
                        continue
                    name = netlist.liberty_name(cell, variant)
                    ratio = max(self.ratios[variant, supply].values())
                    setting = self.setting(supply)
                    path = self.deck_path(self.netlists[name])
                    cap = decks.cap_deck(f"cap-{name}-{_tag(supply)}", setting, self.subckts[name], path,
                                         by_pin, slews[len(slews) // 2] * ratio, loads[1],
                                         self.time(CAP_SETTLE) * ratio, self.time(CAP_START))
                    leak, conditions = decks.leak_deck(f"leak-{name}-{_tag(supply)}", setting,
                                                       self.subckts[name], path, inputs)
                    jobs.append((supply, name, list(by_pin), conditions, cap, leak))
        results = self.run([deck for job in jobs for deck in job[4:]])
        pins = {}
        for number, (supply, name, pin_names, conditions, _, _) in enumerate(jobs):
            cap, leak = results[2 * number], results[2 * number + 1]
            entry = pins.setdefault((supply, name), {"capacitance": {}, "leakage": [], "failed": []})
            for kind, result in (("capacitance", cap), ("leakage", leak)):
                if result.error:
                    entry["failed"].append(f"{kind} run failed twice: {result.tail()}")
            for index, pin in enumerate(pin_names):
                rise = cap.values.get(f"qrise{index}")
                fall = cap.values.get(f"qfall{index}")
                if rise is None or fall is None:
                    entry["failed"].append(f"pin {pin} capacitance not measured")
                    continue
                # the source delivers the charge of a rising edge, so its current is negative
                entry["capacitance"][pin] = (self.capacitance(-rise / supply), self.capacitance(fall / supply))
            for index, when in enumerate(conditions):
                current = leak.values.get(f"leak{index}")
                if current is None:
                    entry["failed"].append(f"leakage {when} not measured")
                    continue
                entry["leakage"].append((when, -current * supply / self.units.power))
        return pins

    def models(self, tables: list[Table], pins: dict) -> tuple[dict, list[tuple[str, str, str]]]:
        """Cell models per supply, and the misses (cell, corner, reason) that keep a cell out of
        the Liberty"""
        by_supply = {supply: {} for supply in self.config.supplies}
        misses = []
        for supply in self.config.supplies:
            corner = corner_name(supply, self.config.temperature)
            for cell in self.config.cells:
                kit_name, inputs, functions = netlist.CELLS[cell][:3]
                for variant in self.config.variants:
                    name = netlist.liberty_name(cell, variant)
                    if (variant, supply) in self.unscaled:
                        misses.append((name, corner, self.unscaled[variant, supply]))
                        continue
                    own = [t for t in tables if t.name == name and t.supply == supply]
                    entry = pins[(supply, name)]
                    reasons = [f"{t.label}: {t.note}" for t in own if t.status != "ok"]
                    reasons += entry["failed"]
                    if reasons:
                        misses.extend((name, corner, reason) for reason in reasons)
                        continue
                    by_supply[supply][name] = CellModel(
                        name, cell, variant, self.kit.area(kit_name), inputs, functions,
                        entry["capacitance"], entry["leakage"], own)
        return by_supply, misses
