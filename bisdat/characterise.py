"""Nominal characterisation"""

import logging
from dataclasses import dataclass, field
from pathlib import Path

from bisdat import decks, grid, netlist
from bisdat.pool import Deck, run_decks

log = logging.getLogger("bisdat")

# Arc bound of the specification, and the refinement target of half of it
ARC_PCT = 5.0
ARC_PS = 2.0
TARGET_PCT = ARC_PCT / 2
TARGET_PS = ARC_PS / 2

# A copy whose output has not settled at the end of its transient is run again with twice the
# length, at most this many times, before its point counts as failed
RETRIES = 3

T_START = 0.05

# The inverter chain sets every later transient length, so it may double its own length more
# often: a high-Vt PMOS below threshold is slower than the nominal one by three decades or more
FO4_RETRIES = 12

# Copies per arc deck, taken in order of slew so that each deck's edges end close together
COPIES = 150

# Load of the fanout-of-four inverter in pF, about four inverter inputs
FO4_LOAD = 0.01

# Drain capacitance of a small cell's own output in pF, which bounds its fastest edge
OWN_LOAD = 0.002


@dataclass
class Table:
    """One input edge of one arc at one supply"""

    cell: str
    variant: str
    name: str
    arc: decks.Arc
    edge: str
    supply: float
    grid: grid.Grid
    status: str = "open"
    note: str = ""
    worst: tuple | None = None
    unseen: tuple | None = None

    @property
    def label(self) -> str:
        out_edge = self.arc.output_edge(self.edge)
        return f"{self.name}/{self.arc.pin}->{self.arc.output}/{out_edge}/{corner_name(self.supply, 25)}"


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
    millivolts = int(round(supply * 100))
    degrees = int(round(temperature))
    temperature_text = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return f"tt_{temperature_text}C_{millivolts // 100}v{millivolts % 100:02d}"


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
        self.netlists = {}
        self.subckts = {}
        self.ratios = {}

    def setting(self, supply: float) -> decks.Setting:
        return decks.Setting(self.kit.model_lib, self.config.temperature, supply, self.header)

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
        supplies = sorted(set(self.config.supplies) | {self.header.nom_voltage}, reverse=True)
        self.fo4, self.ratios = {}, {}
        for variant in self.config.variants:
            inverter = netlist.liberty_name("INV", variant)
            path = self.build / "netlists" / "fo4" / f"{inverter}.sp"
            path.parent.mkdir(parents=True, exist_ok=True)
            subckt = netlist.build_subckt(self.kit, "INV", variant)
            path.write_text(netlist.netlist_text(subckt))
            for supply in supplies:
                settle = 2.0 * (self.header.nom_voltage / supply) ** 3
                for attempt in range(FO4_RETRIES + 1):
                    result = self.run([self.fo4_deck(variant, supply, subckt, path, settle)])[0]
                    if not result.failed:
                        break
                    settle *= 2
                else:
                    raise RuntimeError(f"fanout-of-four run of {inverter} at {supply} V failed to measure "
                                       f"{result.failed}")
                self.fo4[variant, supply] = {"rise": result.values["rise"] * 1e9,
                                             "fall": result.values["fall"] * 1e9}
            nominal = self.fo4[variant, self.header.nom_voltage]
            for supply in supplies:
                self.ratios[variant, supply] = {edge: self.fo4[variant, supply][edge] / nominal[edge]
                                                for edge in ("rise", "fall")}

    def fo4_deck(self, variant, supply, subckt, path, settle) -> Deck:
        header = self.header
        ramp = decks.ramp_time(0.1, header, "rise")
        chain = ["n0", "n1", "n2", "n3"]
        stage_nodes = [decks.nodes(subckt.ports, 0, {"A": chain[k]}, chain[k + 1]) for k in range(3)]
        load_nodes = []
        for k, count in ((1, 3), (2, 3), (3, 4)):
            load_nodes += [decks.nodes(subckt.ports, 0, {"A": chain[k]}, f"m{k}_{j}") for j in range(count)]
        rise_at = 0.05
        fall_at = rise_at + ramp + settle
        stop = fall_at + ramp + settle
        text = decks.render(
            "fo4.sp.j2", vdd=supply, model_lib=self.kit.model_lib,
            temperature=decks.number(self.config.temperature), netlist=path, subckt=subckt.name,
            stage_nodes=stage_nodes, load_nodes=load_nodes,
            rise_at=decks.number(rise_at), rise_end=decks.number(rise_at + ramp),
            fall_at=decks.number(fall_at), fall_end=decks.number(fall_at + ramp),
            rise_from=decks.number(header.slew_lower_threshold_pct_rise / 100 * supply),
            rise_to=decks.number(header.slew_upper_threshold_pct_rise / 100 * supply),
            fall_from=decks.number(header.slew_upper_threshold_pct_fall / 100 * supply),
            fall_to=decks.number(header.slew_lower_threshold_pct_fall / 100 * supply),
            step=decks.number(stop / 2000), stop=decks.number(stop))
        return Deck(f"fo4-{variant}-{_tag(supply)}", text)

    # arc tables
    def make_tables(self) -> list[Table]:
        tables = []
        for supply in self.config.supplies:
            for cell in self.config.cells:
                kit_name, inputs, functions = netlist.CELLS[cell][:3]
                slews, loads = self.kit.table_index(kit_name)
                for variant in self.config.variants:
                    name = netlist.liberty_name(cell, variant)
                    for arc in decks.arcs(inputs, functions):
                        for edge in ("rise", "fall"):
                            scaled = [slew * self.ratios[variant, supply][edge] for slew in slews]
                            tables.append(Table(cell, variant, name, arc, edge, supply,
                                                grid.Grid(scaled, list(loads))))
        return tables

    def settle(self, variant: str, supply: float, loads) -> float:
        """Transient time after the slowest ramp for the outputs to cross their thresholds,
        from the fanout-of-four inverter's slowest slew scaled to the largest load"""
        slowest = max(self.fo4[variant, supply].values())
        return max(3.0 * slowest * max(loads) / FO4_LOAD, 20.0 * slowest)

    def step(self, variant: str, supply: float, load: float) -> float:
        """Largest time step: a tenth of the fastest output edge expected at this load"""
        fastest = min(self.fo4[variant, supply].values())
        return fastest * min(load + OWN_LOAD, FO4_LOAD) / FO4_LOAD / 10.0

    def arc_decks(self, groups, factor: float):
        """Decks of at most COPIES points, taken in order of load and then slew, so that one
        deck's time step suits all of its copies"""
        deck_list, owners = [], []
        for (name, supply, arc), (tables, points) in groups.items():
            ordered = sorted(points, key=lambda point: (point[2], point[1], point[0]))
            for first in range(0, len(ordered), COPIES):
                chunk = ordered[first:first + COPIES]
                ramps = [decks.ramp_time(slew, self.header, edge) for edge, slew, _ in chunk]
                loads = [load for *_, load in chunk]
                variant = tables[0].variant
                stop = T_START + max(ramps) + self.settle(variant, supply, loads) * factor
                step = self.step(variant, supply, min(loads)) / factor
                side = "-".join(f"{pin}{level}" for pin, level in arc.side)
                deck_list.append(decks.arc_deck(
                    f"arc-{name}-{arc.pin}-{arc.output}-{side}-{_tag(supply)}-{first // COPIES}",
                    self.setting(supply), self.subckts[name], self.netlists[name], arc, chunk,
                    T_START, stop, step))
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
            retry = {}
            for (group_key, group_tables, points, step), result in zip(owners, results):
                failed_points = retry.get(group_key, (None, []))[1]
                for index, (edge, slew, load) in enumerate(points):
                    delay = result.values.get(f"delay{index}")
                    slew_out = result.values.get(f"slew{index}")
                    # an output edge of fewer than five steps is measured too coarsely to keep
                    if delay is None or slew_out is None or slew_out * 1e9 < 5 * step:
                        failed_points.append((edge, slew, load))
                        continue
                    for table in group_tables:
                        if table.edge == edge:
                            table.grid.measured[grid.key(slew, load)] = (
                                delay * 1e9, slew_out * 1e9 / self.header.slew_derate_from_library)
                if failed_points:
                    retry[group_key] = (group_tables, failed_points)
            groups = retry
            factor *= 2
        for group_tables, points in groups.values():
            for table in group_tables:
                if any(edge == table.edge for edge, _, _ in points):
                    table.status = "fail"
                    table.note = (f"{len(points)} points did not settle or resolve after {RETRIES} "
                                  f"longer and finer runs, "
                                  f"first at slew {points[0][1]:.4g} ns, load {points[0][2]:.4g} pF")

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
                slew_intervals, load_intervals = table.grid.misses(TARGET_PCT, TARGET_PS)
                if not slew_intervals and not load_intervals:
                    table.status = "ok"
                elif number == grid.PASSES:
                    table.status = "miss"
                else:
                    table.grid.split(slew_intervals, load_intervals)
        for table in tables:
            if table.status in ("ok", "miss"):
                table.worst = table.grid.worst_error(TARGET_PCT, TARGET_PS)
            if table.status == "miss":
                _, absolute, relative, (s, l, kind) = table.worst
                table.note = (f"{kind} between points misses half the arc bound after {grid.PASSES} passes: "
                              f"{relative:.2f} % ({absolute:.2f} ps) at slew {s:.4g} ns, load {l:.4g} pF")

        # judge the refined tables at fixed unseen points against the arc bound itself
        refined = [table for table in tables if table.status == "ok"]
        log.info("unseen points: %d tables", len(refined))
        self.measure(refined, lambda table: table.grid.unseen())
        for table in refined:
            if table.status == "ok":
                self.judge_unseen(table)
        return tables

    def judge_unseen(self, table: Table):
        table.unseen = table.grid.worst_error(ARC_PCT, ARC_PS, table.grid.unseen())
        excess, absolute, relative, (s, l, kind) = table.unseen
        if excess > 1.0:
            table.status = "miss"
            table.note = (f"{kind} at an unseen point misses the arc bound: {relative:.2f} % "
                          f"({absolute:.2f} ps) at slew {s:.4g} ns, load {l:.4g} pF")

    # pin capacitance and leakage
    def characterise_pins(self) -> dict:
        """Per supply and cell: pin capacitance (rise, fall) in pF and leakage per state in nW"""
        jobs = []
        for supply in self.config.supplies:
            for cell in self.config.cells:
                kit_name, inputs, functions = netlist.CELLS[cell][:3]
                slews, loads = self.kit.table_index(kit_name)
                by_pin = {}
                for arc in decks.arcs(inputs, functions):
                    by_pin.setdefault(arc.pin, arc)
                for variant in self.config.variants:
                    name = netlist.liberty_name(cell, variant)
                    ratio = max(self.ratios[variant, supply].values())
                    setting = self.setting(supply)
                    cap = decks.cap_deck(f"cap-{name}-{_tag(supply)}", setting, self.subckts[name],
                                         self.netlists[name], by_pin, slews[len(slews) // 2] * ratio,
                                         loads[1], 10.0 * ratio)
                    leak, conditions = decks.leak_deck(f"leak-{name}-{_tag(supply)}", setting,
                                                       self.subckts[name], self.netlists[name], inputs)
                    jobs.append((supply, name, list(by_pin), conditions, cap, leak))
        results = self.run([deck for job in jobs for deck in job[4:]])
        pins = {}
        for number, (supply, name, pin_names, conditions, _, _) in enumerate(jobs):
            cap, leak = results[2 * number], results[2 * number + 1]
            entry = pins.setdefault((supply, name), {"capacitance": {}, "leakage": [], "failed": []})
            for index, pin in enumerate(pin_names):
                rise = cap.values.get(f"qrise{index}")
                fall = cap.values.get(f"qfall{index}")
                if rise is None or fall is None:
                    entry["failed"].append(f"pin {pin} capacitance not measured")
                    continue
                # the source delivers the charge of a rising edge, so its current is negative
                entry["capacitance"][pin] = (-rise / supply * 1e12, fall / supply * 1e12)
            for index, when in enumerate(conditions):
                current = leak.values.get(f"leak{index}")
                if current is None:
                    entry["failed"].append(f"leakage {when} not measured")
                    continue
                entry["leakage"].append((when, -current * supply * 1e9))
        return pins

    def models(self, tables: list[Table], pins: dict) -> tuple[dict, list[str]]:
        """Cell models per supply, and the misses that keep a cell out of the Liberty"""
        by_supply = {supply: {} for supply in self.config.supplies}
        misses = []
        for supply in self.config.supplies:
            for cell in self.config.cells:
                kit_name, inputs, functions = netlist.CELLS[cell][:3]
                for variant in self.config.variants:
                    name = netlist.liberty_name(cell, variant)
                    own = [t for t in tables if t.name == name and t.supply == supply]
                    entry = pins[(supply, name)]
                    reasons = [f"{t.label}: {t.note}" for t in own if t.status != "ok"]
                    reasons += [f"{name}/{corner_name(supply, self.config.temperature)}: {text}"
                                for text in entry["failed"]]
                    if reasons:
                        misses.extend(reasons)
                        continue
                    by_supply[supply][name] = CellModel(
                        name, cell, variant, self.kit.area(kit_name), inputs, functions,
                        entry["capacitance"], entry["leakage"], own)
        return by_supply, misses
