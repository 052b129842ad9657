"""Monte Carlo spread of the arc tables"""

import hashlib
import logging
from dataclasses import dataclass, field

from bisdat import decks, grid, stats
from bisdat.characterise import arcs
from bisdat.characterise.context import RETRIES, T_START, corner_name, tag

log = logging.getLogger("bisdat")

# Device instances in one transient deck. ngspice's instance setup grows far faster than the count
# in its default mode (161 s for 3,200 instances), so decks above HSA_FROM set ngbehavior=hsa, which
# keeps it near linear, and no deck holds more than MAX_INSTANCES (about 5.4 GB).
HSA_FROM = 400
MAX_INSTANCES = 6000
HSA = "set ngbehavior=hsa"

# A sample can switch this many times faster than nominal, so the first run of a point takes its
# nominal step over this factor; a deck in which any sample still spans fewer than arcs.MIN_STEPS
# steps runs again whole, with its seed, at a step of its fastest sample's own
SPREAD = 2.0

# Samples of each held-out point's second run
SECOND_SAMPLES = 200

# A sample whose output has not finished its edge and moved by less than this share of the supply
# over the last quarter of the transient holds at a DC level between the rails, and no longer run
# will finish it
STUCK_SHARE = 1e-3

LABELS = ("first slew, first load", "first slew, last load", "last slew, first load",
          "last slew, last load", "centre")


class MonteCarloError(ValueError):
    pass


def seed(base: int, identity: str) -> int:
    """A seed for ngspice from the configuration's seed and the deck's identity, never the supply,
    so that neighbouring supplies draw the same samples"""
    digest = hashlib.sha256(f"{base}|{identity}".encode()).digest()
    return int.from_bytes(digest[:4], "big") % (2**31 - 2) + 1


def identity(table: arcs.Table, label: str, batch: int = 0) -> str:
    side = " ".join(f"{pin}={level}" for pin, level in table.arc.side)
    return f"{table.name} {table.arc.pin}->{table.arc.output} [{side}] input {table.edge} at {label}, batch {batch}"


def instances(subckt, copies: int) -> int:
    return copies * len(subckt.devices)


def options(count: int) -> tuple[str, ...]:
    if count > MAX_INSTANCES:
        raise MonteCarloError(f"{count} device instances in one transient deck, above the limit of {MAX_INSTANCES}")
    return (HSA,) if count > HSA_FROM else ()


def check_samples(samples: int, subckts: dict) -> None:
    """Refuse a sample count that would put more device instances in one deck than the limit"""
    for name, subckt in sorted(subckts.items()):
        for copies, what in ((samples, "samples"), (SECOND_SAMPLES, "held-out samples")):
            count = instances(subckt, copies)
            if count > MAX_INSTANCES:
                raise MonteCarloError(
                    f"{what} = {copies} puts {count} device instances of {name} in one transient deck, above "
                    f"the limit of {MAX_INSTANCES} device instances per transient deck")


def points(table_grid: grid.Grid) -> list[tuple[str, float, float]]:
    """The simulated points of a table: its four corners and its centre index point"""
    slews, loads = table_grid.slews, table_grid.loads
    if len(slews) < 3 or len(loads) < 3:
        raise MonteCarloError(f"a table of {len(slews)}x{len(loads)} points has no centre apart from its corners")
    middle_slew, middle_load = slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2]
    found = [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]
    found.append((middle_slew, middle_load))
    return [(label, slew, load) for label, (slew, load) in zip(LABELS, found)]


def surface(simulated: dict[str, float], table_grid: grid.Grid, slew: float, load: float) -> float:
    """A figure at any point from its values at the simulated points: bilinear on linear axes over
    the 3x3 grid of the first, centre and last index values, whose edge midpoints lie on the line
    between their two corners"""
    slews, loads = table_grid.slews, table_grid.loads
    knots_slew = [slews[0], slews[(len(slews) - 1) // 2], slews[-1]]
    knots_load = [loads[0], loads[(len(loads) - 1) // 2], loads[-1]]
    corner = {(0, 0): simulated[LABELS[0]], (0, 2): simulated[LABELS[1]],
              (2, 0): simulated[LABELS[2]], (2, 2): simulated[LABELS[3]]}
    u = (knots_slew[1] - knots_slew[0]) / (knots_slew[2] - knots_slew[0])
    v = (knots_load[1] - knots_load[0]) / (knots_load[2] - knots_load[0])
    values = [[0.0] * 3 for _ in range(3)]
    for (i, j), value in corner.items():
        values[i][j] = value
    values[1][0] = (1 - u) * corner[0, 0] + u * corner[2, 0]
    values[1][2] = (1 - u) * corner[0, 2] + u * corner[2, 2]
    values[0][1] = (1 - v) * corner[0, 0] + v * corner[0, 2]
    values[2][1] = (1 - v) * corner[2, 0] + v * corner[2, 2]
    values[1][1] = simulated[LABELS[4]]
    return grid.bilinear(knots_slew, knots_load, values, slew, load)


@dataclass
class Request:
    """One point of one table, run with its own seed"""

    table: arcs.Table
    label: str
    slew: float
    load: float
    samples: int
    identity: str
    section: str = "tt_mm"
    # first step and length of the run, when not the rule's
    start: tuple[float, float] | None = None
    # filled by the run: per sample (delay, slew) in library units, or why it failed
    values: list = field(default_factory=list)
    failure: str = ""
    runs: int = 0
    step: float = 0.0
    length: float = 1.0


def first_step(context, request: Request) -> float:
    table = request.table
    point = (table.edge, request.slew, request.load)
    rule = arcs.copy_step(context, table.variant, table.supply, point, SPREAD)
    recorded = table.steps.get(grid.key(request.slew, request.load))
    return rule if recorded is None else min(rule, recorded / SPREAD)


def deck(context, request: Request, step: float, length: float):
    table = request.table
    point = (table.edge, request.slew, request.load)
    stop = context.time(T_START) + arcs.copy_length(context, table.variant, table.supply, point) * length
    subckt = context.subckts[table.name]
    side = "-".join(f"{pin}{level}" for pin, level in table.arc.side)
    where = request.label.replace(", ", "-").replace(" ", "_")
    name = (f"mc-{table.name}-{table.arc.pin}-{table.arc.output}-{side}-{table.edge}-{where}-"
            f"{request.section}-{request.samples}-{tag(table.supply)}")
    number = seed(context.config.seed, request.identity) if request.section == "tt_mm" else None
    return decks.arc_deck(name, context.setting(table.supply), subckt, context.deck_path(context.netlists[table.name]),
                          table.arc, [point] * request.samples, context.time(T_START), stop, step,
                          section=request.section, seed=number, options=options(instances(subckt, request.samples)))


def simulate(context, requests: list[Request], stage: str = "Monte Carlo") -> None:
    """Run every request as one deck of all its samples. A deck with a sample that did not settle
    runs again whole for twice as long, and one with a sample whose output edge spans too few
    steps runs again whole at a step of that sample's own, both with the same seed, so that the
    samples stay the same draws."""
    state = {id(request): request.start or (first_step(context, request), 1.0) for request in requests}
    open_requests = list(requests)
    for attempt in range(RETRIES + 1):
        if not open_requests:
            return
        deck_list = [deck(context, request, *state[id(request)]) for request in open_requests]
        largest = max(instances(context.subckts[request.table.name], request.samples) for request in open_requests)
        label = stage if not attempt else f"{stage}, longer or finer runs {attempt}"
        results = context.run(deck_list, label, [request.table.supply for request in open_requests], largest)
        again = []
        for request, result in zip(open_requests, results):
            step, length = state[id(request)]
            request.runs += 1
            request.step, request.length = step, length
            if result.error:
                request.failure = f"ngspice run failed: {result.tail()}"
                state[id(request)] = (step / 2.0, length * 2.0)
                again.append(request)
                continue
            values, unfinished, stuck = [], [], []
            for index in range(request.samples):
                delay, slew = result.values.get(f"delay{index}"), result.values.get(f"slew{index}")
                if delay is not None and slew is not None:
                    values.append((context.time(delay), context.time(slew) / context.header.slew_derate_from_library))
                    continue
                unfinished.append(index)
                late, end = result.values.get(f"late{index}"), result.values.get(f"end{index}")
                if late is not None and end is not None and abs(end - late) < STUCK_SHARE * request.table.supply:
                    stuck.append((index, end))
            if stuck:
                levels = [level for _, level in stuck]
                request.failure = (f"{len(stuck)} of {request.samples} samples stopped short of their output edge, "
                                   f"holding at {min(levels):.4g} V to {max(levels):.4g} V (sample "
                                   f"{', '.join(str(index) for index, _ in stuck[:5])}{' and more' if len(stuck) > 5 else ''})")
                continue
            if unfinished:
                request.failure = f"{len(unfinished)} of {request.samples} samples did not settle"
                state[id(request)] = (step, length * 2.0)
                again.append(request)
                continue
            fastest = min(slew for _, slew in values) * context.header.slew_derate_from_library
            if fastest < arcs.MIN_STEPS * step:
                request.failure = (f"the fastest sample's output edge spans {fastest / step:.1f} steps, fewer "
                                   f"than {arcs.MIN_STEPS}")
                state[id(request)] = (fastest / arcs.EDGE_STEPS, length)
                again.append(request)
                continue
            request.values = values
            request.failure = ""
        reasons = {}
        for request in again:
            reason = request.failure.split(":")[0] if request.failure.startswith("ngspice") else \
                ("not settled" if "settle" in request.failure else "too few steps")
            reasons[reason] = reasons.get(reason, 0) + 1
        if reasons:
            log.info("%s: %s", stage, ", ".join(f"{count} decks run again, {reason}" for reason, count in reasons.items()))
        open_requests = again
    for request in open_requests:
        request.values = []
        request.failure += f", after {RETRIES} longer or finer runs"


def same_step_nominals(context, requests: list[Request]) -> dict[int, tuple[float, float] | str]:
    """The nominal (delay, slew) beside each finished request, from one `tt` copy in a deck of the
    request's own final step and length, or why it failed. It is never run again at another step,
    because a nominal from another step differs from the samples' by as much as the step check allows."""
    done = [request for request in requests if not request.failure and request.values]
    nominals = [Request(request.table, request.label, request.slew, request.load, 1, request.identity,
                        section="tt", start=(request.step, request.length)) for request in done]
    if not nominals:
        return {}
    deck_list = [deck(context, nominal, request.step, request.length) for nominal, request in zip(nominals, done)]
    results = context.run(deck_list, "Monte Carlo nominals", [request.table.supply for request in done])
    found = {}
    for request, result in zip(done, results):
        if result.error:
            found[id(request)] = f"same-step nominal copy: ngspice run failed: {result.tail()}"
            continue
        delay, slew = result.values.get("delay0"), result.values.get("slew0")
        if delay is None or slew is None:
            found[id(request)] = (f"same-step nominal copy did not settle at the step and length of its samples "
                                  f"(step {request.step:.4g} x {context.header.time_unit}, length x{request.length:g})")
            continue
        found[id(request)] = (context.time(delay), context.time(slew) / context.header.slew_derate_from_library)
    return found


@dataclass
class PointSpread:
    table: arcs.Table
    label: str
    slew: float
    load: float
    delay: stats.Spread
    transition: stats.Spread
    runs: int
    step: float
    length: float
    seed: int
    values: list
    nominal: tuple[float, float] = (float("nan"), float("nan"))


def requests_for(context, table: arcs.Table) -> list[Request]:
    return [Request(table, label, slew, load, context.config.samples, identity(table, label))
            for label, slew, load in points(table.grid)]


# LVF entries from the moments of the fitted distribution and the tails about the nominal
LVF_FIELDS = {"std_dev": "model_sigma", "mean_shift": "model_mean_shift", "skewness": "model_skewness",
              "early_sigma": "early_sigma", "late_sigma": "late_sigma"}


def lvf_tables(table: arcs.Table, spreads: list[PointSpread]) -> dict:
    """Standard deviation, mean shift, skewness and early and late sigma at every index point of the table"""
    moments = {}
    for figure in ("delay", "transition"):
        by_label = {spread.label: getattr(spread, figure) for spread in spreads}
        entry = {}
        for name, field_name in LVF_FIELDS.items():
            simulated = {label: getattr(spread, field_name) for label, spread in by_label.items()}
            entry[name] = [[surface(simulated, table.grid, slew, load) for load in table.grid.loads]
                           for slew in table.grid.slews]
        moments["delay" if figure == "delay" else "slew"] = entry
    return moments


def characterise_spread(context, models: dict, misses: list) -> list[PointSpread]:
    """Monte Carlo at the simulated points of every table of every written cell. A cell with a
    point that fails is taken out of its supply's models and listed."""
    requests = []
    for supply, by_name in models.items():
        for model in by_name.values():
            for table in model.tables:
                requests += requests_for(context, table)
    log.info("Monte Carlo: %d points of %d samples", len(requests), context.config.samples)
    simulate(context, requests)
    nominals = same_step_nominals(context, requests)

    found = []
    failed = {}
    for request in requests:
        table = request.table
        failure = request.failure or (nominals[id(request)] if isinstance(nominals.get(id(request)), str) else "")
        if failure:
            failed.setdefault((table.supply, table.name), []).append(
                f"{table.label}: Monte Carlo at {request.label} "
                f"({context.units.where(request.slew, request.load)}): {failure}")
            continue
        nominal = nominals[id(request)]
        try:
            delay = stats.spread([value[0] for value in request.values], nominal[0])
            transition = stats.spread([value[1] for value in request.values], nominal[1])
        except ValueError as error:
            failed.setdefault((table.supply, table.name), []).append(
                f"{table.label}: Monte Carlo at {request.label}: {error}")
            continue
        found.append(PointSpread(table, request.label, request.slew, request.load, delay, transition,
                                 request.runs, request.step, request.length, seed(context.config.seed, request.identity),
                                 request.values, nominal))

    # fill the tables of every cell whose points all ran
    for table_id, spreads in group(found).items():
        table = spreads[0].table
        if (table.supply, table.name) in failed:
            continue
        table.lvf = lvf_tables(table, spreads)
    for (supply, name), reasons in failed.items():
        models[supply].pop(name, None)
        corner = corner_name(supply, context.config.temperature)
        misses.extend((name, corner, reason) for reason in reasons)
    return [spread for spread in found if (spread.table.supply, spread.table.name) not in failed]


def group(found: list[PointSpread]) -> dict:
    tables = {}
    for spread in found:
        tables.setdefault(id(spread.table), []).append(spread)
    return tables


def step_points(spreads: list[PointSpread], supply: float = 0.6) -> list[PointSpread]:
    """The table corner whose fastest sample spans the fewest time steps at the supply (or the
    highest supply of the run below it), and at the run's lowest supply"""
    corners = [spread for spread in spreads if spread.label != LABELS[4]]
    if not corners:
        raise MonteCarloError("no Monte Carlo point at a table corner to check the step on")
    supplies = {spread.table.supply for spread in corners}
    below = [value for value in supplies if value <= supply + 1e-9]
    chosen = sorted({max(below) if below else min(supplies), min(supplies)}, reverse=True)
    return [min((spread for spread in corners if spread.table.supply == value),
                key=lambda spread: (min(value[1] for value in spread.values) / spread.step, spread.table.label,
                                    spread.label))
            for value in chosen]


def check_step(context, spreads: list[PointSpread], finer: float):
    """Run the step points' decks again at a finer step with their seeds, sample by sample: per
    point, (point, [(figure, sample, coarse, fine)]) or (point, the reason it failed)"""
    points = step_points(spreads)

    # start from the coarse run's own step and length, so that the runs differ by the step alone
    requests = [Request(point.table, point.label, point.slew, point.load, len(point.values),
                        identity(point.table, point.label), start=(point.step / finer, point.length))
                for point in points]
    simulate(context, requests, "step check, Monte Carlo")
    found = []
    for point, request in zip(points, requests):
        if request.failure:
            found.append((point, request.failure))
            continue
        found.append((point, [(figure, sample, coarse[column], fine[column])
                              for sample, (coarse, fine) in enumerate(zip(point.values, request.values))
                              for column, figure in enumerate(("delay", "slew"))]))
    return found
