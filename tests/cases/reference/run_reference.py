"""Reference Monte Carlo run of the baseline INV"""

import argparse
import json
import logging
import os
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

import numpy
from scipy import stats as distributions

from bisdat import config as configuration
from bisdat import decks, grid, modellib, pool, stats
from bisdat.characterise import Run, arcs, montecarlo
from bisdat.characterise.context import T_START, tag
from bisdat.kit import load_kit

CELL = "INV"
VARIANT = "baseline"
KIT = "sky130A"
TEMPERATURE = 25.0
SUPPLIES = (1.80, 0.60)

# Reference points by name: (supply, input edge, label of the table point). The 0.60 V point is
# the input-rise centre. The skewness probe (configuration seed 2) found no delay skewness above 1
# in either last slew row (-0.36 to 0.95), 1.97 here, and 2.16 at this table's first slew and
# last load, whose deck took about seven times the CPU.
POINTS = {"1v80": (1.80, "rise", "centre"), "0v60": (0.60, "rise", "centre")}

# Order in which the reference decks run when they run one after the other
ORDER = ("0v60", "1v80")

# Samples of each reference deck, of the memory probe and of the project's own run
SAMPLES = 5000
PROBE_SAMPLES = 500
PROJECT_SAMPLES = 200

# Configuration seed of the project's run, and of the skewness probe that picks the skewed point
PROJECT_SEED = 1
SKEW_SEED = 2

# Points of the 1,000-sample floor decks by fixture name: (cell, pin, supply, input edge, label).
# Output slews at both sit in a tight group at a hard floor with a long upper tail.
FLOOR_POINTS = {"inv_0v60_1000": ("INV", "A", 0.60, "rise", "centre"),
                "nor2_b_0v60_1000": ("NOR2", "B", 0.60, "rise", "last slew, last load")}
FLOOR_SAMPLES = 1000

# Extremes kept at each end in a fixture
KEPT = 30

# The reference deck starts at this share of the project's first step, because its fastest of
# 5,000 samples switches faster than the fastest of 200
STEP_SHARE = 0.5

# Both reference decks run together only when the probe puts their peak memory below this
TOGETHER_BYTES = 16e9

HERE = Path(__file__).resolve().parent
PROJECT = HERE.parents[2]


class ReferenceError(RuntimeError):
    pass


def command_text(argv) -> str:
    """The command as run from the project folder"""
    python = os.path.relpath(sys.executable, PROJECT) if sys.executable.startswith(str(PROJECT)) else sys.executable
    return shlex.join([python, os.path.relpath(Path(argv[0]).resolve(), PROJECT), *argv[1:]])


def make_context(root: Path, workers: int, seed: int = PROJECT_SEED) -> Run:
    """A run of the baseline INV at both supplies, set up as bisdat.flow sets it up"""
    kit = load_kit(KIT)
    data = {"kit": KIT, "cells": [CELL], "variants": [VARIANT], "supplies": list(SUPPLIES),
            "temperature": TEMPERATURE, "samples": PROJECT_SAMPLES, "seed": seed}
    config = configuration.check(data, kit.nom_voltage, "reference run")
    build = root / "build"
    context = Run(config, kit, build, workers, progress=False)
    modellib.write(kit, build / "models")
    context.write_netlists()
    montecarlo.check_samples(config.samples, context.subckts)
    context.scale_slews()
    if context.unscaled:
        raise ReferenceError(f"no slew scale: {context.unscaled}")
    return context


def nominal_tables(context) -> dict:
    """The refined nominal tables by (supply, input edge), whose steps set the Monte Carlo step"""
    tables = context.characterise_arcs()
    found = {}
    for table in tables:
        if table.status == "fail":
            raise ReferenceError(f"nominal table {table.label} failed: {table.note}")
        found[round(table.supply, 3), table.edge] = table
    return found


def candidates(table) -> list[tuple[str, float, float]]:
    """The project's Monte Carlo points of a table and the middle load of its last slew row"""
    found = montecarlo.points(table.grid)
    loads = table.grid.loads
    found.append(("last slew, middle load", table.grid.slews[-1], loads[(len(loads) - 1) // 2]))
    return found


def moments(values) -> tuple[float, float, float]:
    array = numpy.asarray(values, dtype=float)
    return float(array.mean()), float(array.std(ddof=1)), float(distributions.skew(array, bias=False))


def skew_probe(root: Path, workers: int) -> list[dict]:
    """200 samples of another configuration seed at every candidate point of both 0.60 V tables"""
    context = make_context(root, workers, SKEW_SEED)
    tables = nominal_tables(context)
    requests = []
    for edge in ("rise", "fall"):
        table = tables[0.6, edge]
        for label, slew, load in candidates(table):
            requests.append(montecarlo.Request(table, label, slew, load, PROJECT_SAMPLES,
                                               montecarlo.identity(table, label)))
    montecarlo.simulate(context, requests, "skewness probe")
    found = []
    for request in requests:
        if request.failure:
            raise ReferenceError(f"skewness probe at {request.table.label} {request.label}: {request.failure}")
        delay, slew = ([value[column] for value in request.values] for column in (0, 1))
        entry = {"table": request.table.label, "edge": request.table.edge, "label": request.label,
                 "slew": request.slew, "load": request.load, "step": request.step, "length": request.length,
                 "runs": request.runs, "delay": moments(delay), "transition": moments(slew),
                 "fastest": min(slew), "slowest_delay": max(delay)}
        found.append(entry)
        print(f"probe {entry['table']} at {entry['label']} (slew {request.slew:.5g}, load {request.load:.5g}): "
              f"delay mean {entry['delay'][0]:.5g} sigma {entry['delay'][1]:.4g} skewness {entry['delay'][2]:.3f}, "
              f"slew mean {entry['transition'][0]:.5g} sigma {entry['transition'][1]:.4g} "
              f"skewness {entry['transition'][2]:.3f}, {request.runs} runs", flush=True)
    return found



def point_request(tables: dict, name: str, samples: int, suffix: str = "") -> montecarlo.Request:
    """The request of a point. The project's identity leaves out the supply, so that both points
    of the project's run share one seed, and a reference identity names its point to give each
    reference deck a seed of its own."""
    supply, edge, label = POINTS[name]
    table = tables[supply, edge]
    found = {point_label: (slew, load) for point_label, slew, load in candidates(table)}
    slew, load = found[label]
    return montecarlo.Request(table, label, slew, load, samples, montecarlo.identity(table, label) + suffix)


def reference_deck(context, request: montecarlo.Request, copies: int):
    """The reference deck of a point with its first copies only: tt_mm, the reference seed, at a
    share of the project's first step. It holds more device instances than montecarlo.options
    allows, so it sets ngbehavior=hsa itself."""
    table = request.table
    point = (table.edge, request.slew, request.load)
    step = montecarlo.first_step(context, request) * STEP_SHARE
    stop = context.time(T_START) + arcs.copy_length(context, table.variant, table.supply, point)
    subckt = context.subckts[table.name]
    where = request.label.replace(", ", "-").replace(" ", "_")
    name = (f"reference-{table.name}-{table.arc.pin}-{table.arc.output}-{table.edge}-{where}-tt_mm-{copies}-"
            f"{tag(table.supply)}")
    number = montecarlo.seed(context.config.seed, request.identity)
    deck = decks.arc_deck(name, context.setting(table.supply), subckt, context.deck_path(context.netlists[table.name]),
                          table.arc, [point] * copies, context.time(T_START), stop, step, section="tt_mm",
                          seed=number, options=(montecarlo.HSA,))
    return deck, {"seed": number, "identity": request.identity, "copies": copies, "step": step, "stop": stop,
                  "instances": montecarlo.instances(subckt, copies)}


def samples_of(context, result, copies: int, step: float, supply: float) -> tuple[list, list]:
    """Delays and slews of every copy, or an error: every copy must settle and the fastest output
    edge must span arcs.MIN_STEPS steps"""
    if result.error:
        raise ReferenceError(f"{result.name}: ngspice run failed: {result.tail()}")
    delays, slews, unfinished, stuck = [], [], [], []
    for index in range(copies):
        delay, slew = result.values.get(f"delay{index}"), result.values.get(f"slew{index}")
        if delay is None or slew is None:
            unfinished.append(index)
            late, end = result.values.get(f"late{index}"), result.values.get(f"end{index}")
            if late is not None and end is not None and abs(end - late) < montecarlo.STUCK_SHARE * supply:
                stuck.append(index)
            continue
        delays.append(context.time(delay))
        slews.append(context.time(slew) / context.header.slew_derate_from_library)
    if unfinished:
        raise ReferenceError(f"{result.name}: {len(unfinished)} of {copies} samples did not finish their output "
                             f"edge ({len(stuck)} of them stuck), first sample {unfinished[0]}")
    fastest = min(slews) * context.header.slew_derate_from_library
    if fastest < arcs.MIN_STEPS * step:
        raise ReferenceError(f"{result.name}: the fastest sample's output edge spans {fastest / step:.1f} steps, "
                             f"fewer than {arcs.MIN_STEPS}")
    return delays, slews


def record_path(root: Path, name: str) -> Path:
    return root / "records" / f"{name}.json"


def run_reference(root: Path, name: str, copies: int) -> dict:
    """One reference deck alone, in this process, so that the peak memory of its children is the
    deck's own. The CPU time, wall time and peak memory of a run are kept beside the cache,
    which returns no such figures."""
    context = make_context(root, 1)
    tables = nominal_tables(context)
    request = point_request(tables, name, SAMPLES, f", reference at {name}")
    deck, facts = reference_deck(context, request, copies)
    path = record_path(root, deck.name)
    print(f"reference {name}: {copies} copies, {facts['instances']} device instances, step {facts['step']:.6g}, "
          f"stop {facts['stop']:.6g}, seed {facts['seed']}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    started = time.time()
    result = pool.run_decks([deck], context.build / "cache", context.build / "runs", 1, False,
                            f"reference {name}, {copies} copies")[0]
    if result.error:
        raise ReferenceError(f"{deck.name}: ngspice run failed: {result.tail()}")
    if not result.cached:
        peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
        if peak <= before:
            raise ReferenceError(f"{deck.name}: no peak memory of its own above the earlier runs' {before} kB")
        facts.update(cpu=result.cpu, wall=result.wall, peak_rss=peak * 1024, started=started,
                     log=str(result.log))
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(facts, indent=1) + "\n")
    elif not path.is_file():
        raise ReferenceError(f"{deck.name} came from the cache without its run record {path}")
    recorded = json.loads(path.read_text())
    delays, slews = samples_of(context, result, copies, facts["step"], request.table.supply)
    recorded.update(delay=delays, slew=slews, supply=request.table.supply, slew_point=request.slew,
                    load=request.load, table=request.table.label, label=request.label)
    print(f"reference {name}: {copies} samples in {recorded['cpu']:.1f} s CPU, {recorded['wall']:.1f} s wall, "
          f"peak {recorded['peak_rss'] / 1e9:.3f} GB; delay mean {numpy.mean(delays):.6g} skewness "
          f"{moments(delays)[2]:.3f}, slew skewness {moments(slews)[2]:.3f}, fastest edge "
          f"{min(slews) / facts['step']:.1f} steps", flush=True)
    return recorded


def project_run(root: Path, name: str) -> dict:
    """The deck that the characterisation runs at the point with 200 samples of configuration
    seed 1, and the nominal from one tt copy at its step and length"""
    context = make_context(root, 1)
    tables = nominal_tables(context)
    request = point_request(tables, name, PROJECT_SAMPLES)
    before = dict(pool.stats)
    montecarlo.simulate(context, [request], f"project samples {name}")
    if request.failure:
        raise ReferenceError(f"project samples at {name}: {request.failure}")
    middle = dict(pool.stats)
    nominal = montecarlo.Request(request.table, request.label, request.slew, request.load, 1, request.identity,
                                 section="tt", start=(request.step, request.length))
    montecarlo.simulate(context, [nominal], f"same-step nominal {name}")
    if nominal.failure:
        raise ReferenceError(f"same-step nominal at {name}: {nominal.failure}")
    if nominal.step != request.step or nominal.length != request.length:
        raise ReferenceError(f"same-step nominal at {name} ran at step {nominal.step:.6g} and length "
                             f"{nominal.length:g}, not the Monte Carlo deck's {request.step:.6g} and "
                             f"{request.length:g}")

    # keep the cost of runs made here, which the cache does not return
    keys = ("cpu", "wall", "runs", "hits")
    cost = {"samples": {key: middle[key] - before[key] for key in keys},
            "nominal": {key: pool.stats[key] - middle[key] for key in keys}}
    path = record_path(root, f"project-{name}")
    if cost["samples"]["runs"] and cost["nominal"]["runs"]:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(cost, indent=1) + "\n")
    elif not path.is_file():
        raise ReferenceError(f"the project's decks at {name} came from the cache without their run record {path}")
    cost = json.loads(path.read_text())
    table = request.table
    entry = {"seed": montecarlo.seed(context.config.seed, request.identity), "configuration_seed": context.config.seed,
             "identity": request.identity, "count": len(request.values), "step": request.step,
             "length": request.length, "runs": request.runs,
             "delay": [value[0] for value in request.values], "slew": [value[1] for value in request.values],
             "nominal": {"delay": nominal.values[0][0], "slew": nominal.values[0][1], "step": nominal.step,
                         "length": nominal.length},
             "table_nominal": list(table.grid.measured[grid.key(request.slew, request.load)]),
             "cost": cost}
    print(f"project {name}: {entry['count']} samples at step {request.step:.6g}, {request.runs} run(s), "
          f"{cost['samples']['cpu']:.1f} s CPU in {cost['samples']['runs']} ngspice runs; same-step nominal delay "
          f"{entry['nominal']['delay']:.6g}, slew {entry['nominal']['slew']:.6g}", flush=True)
    return entry


def run_alone(root: Path, name: str, copies: int) -> None:
    """One reference deck in a process of its own"""
    command = [sys.executable, str(Path(__file__).resolve()), "--root", str(root), "deck", name, str(copies)]
    started = subprocess.Popen(command)
    if started.wait():
        raise ReferenceError(f"reference deck {name} of {copies} copies failed (exit status {started.returncode})")


def start_alone(root: Path, name: str, copies: int) -> subprocess.Popen:
    return subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "--root", str(root), "deck", name,
                             str(copies)])


def memory_probe(root: Path) -> dict:
    """CPU time and peak memory per copy of PROBE_SAMPLES copies at each point, each deck alone"""
    found = {}
    for name in ORDER:
        run_alone(root, name, PROBE_SAMPLES)
        found[name] = run_reference(root, name, PROBE_SAMPLES)
    for name, entry in found.items():
        print(f"probe {name}: {entry['cpu'] / PROBE_SAMPLES * 1e3:.2f} ms CPU and "
              f"{entry['peak_rss'] / PROBE_SAMPLES / 1e6:.3f} MB per copy; {SAMPLES} copies estimated at "
              f"{entry['cpu'] * SAMPLES / PROBE_SAMPLES:.0f} s CPU and "
              f"{entry['peak_rss'] * SAMPLES / PROBE_SAMPLES / 1e9:.2f} GB", flush=True)
    return found


def together(found: dict) -> bool:
    """Whether both reference decks fit in TOGETHER_BYTES by the probe, each scaled per copy"""
    total = sum(entry["peak_rss"] * SAMPLES / PROBE_SAMPLES for entry in found.values())
    print(f"both reference decks estimated at {total / 1e9:.2f} GB together, so they run "
          f"{'together' if total < TOGETHER_BYTES else 'one after the other'}", flush=True)
    return total < TOGETHER_BYTES


def reference_runs(root: Path, found: dict) -> None:
    """Both reference decks on two cores: together when they fit, otherwise one after the other
    with the project's decks beside the first"""
    if together(found):
        running = [start_alone(root, name, SAMPLES) for name in ORDER]
        for name, process in zip(ORDER, running):
            if process.wait():
                raise ReferenceError(f"reference deck {name} failed (exit status {process.returncode})")
        return
    first = start_alone(root, ORDER[0], SAMPLES)
    for name in ORDER:
        project_run(root, name)
    if first.wait():
        raise ReferenceError(f"reference deck {ORDER[0]} failed (exit status {first.returncode})")
    for name in ORDER[1:]:
        run_alone(root, name, SAMPLES)


def figure_entry(values) -> dict:
    array = numpy.sort(numpy.asarray(values, dtype=float))
    mean, sigma, skewness = moments(array)
    lower, upper = numpy.quantile(array, [stats.LOWER_PROBABILITY, stats.UPPER_PROBABILITY])
    return {"mean": mean, "sigma": sigma, "skewness": skewness, "median": float(numpy.median(array)),
            "lower_empirical": float(lower), "upper_empirical": float(upper),
            "smallest": [float(value) for value in array[:KEPT]],
            "largest": [float(value) for value in array[-KEPT:]]}


def fixture(root: Path, name: str, command: str, probe: dict | None) -> dict:
    context = make_context(root, 1)
    tables = nominal_tables(context)
    request = point_request(tables, name, SAMPLES)
    table = request.table
    reference = run_reference(root, name, SAMPLES)
    project = project_run(root, name)
    units = context.header
    return {
        "comment": (f"Generated by {command} (from the project folder, with PDK_ROOT={os.environ.get('PDK_ROOT')}) "
                    f"from the runs that the steps skew, memory and reference of the same script left in the "
                    f"cache under {root}; the script without a step runs them all. Do not edit. Reference: "
                    f"{SAMPLES} Monte Carlo samples in one tt_mm deck. Project: the characterisation's own "
                    f"{PROJECT_SAMPLES} samples of the point and the nominal of one tt copy at their step. Times "
                    f"are in the library's time unit, loads in its capacitance unit, memory in bytes."),
        "command": command,
        "point": {"cell": CELL, "variant": VARIANT, "name": table.name, "kit": KIT, "temperature": TEMPERATURE,
                  "arc": f"{table.arc.pin}->{table.arc.output}", "sense": table.arc.sense,
                  "input_edge": table.edge, "output_edge": table.arc.output_edge(table.edge),
                  "supply": table.supply, "label": request.label, "slew": request.slew, "load": request.load,
                  "time_unit": units.time_unit,
                  "capacitive_load_unit": f"{units.capacitive_load_unit[0]:g}{units.capacitive_load_unit[1]}"},
        "reference": {key: reference[key] for key in ("seed", "identity", "step", "stop", "instances", "cpu", "wall",
                                                      "peak_rss")}
        | {"count": len(reference["delay"]), "section": "tt_mm", "options": [montecarlo.HSA],
           "delay": figure_entry(reference["delay"]), "slew": figure_entry(reference["slew"])},
        "project": {key: value for key, value in project.items() if key not in ("nominal", "table_nominal", "cost")}
        | {"cpu": project["cost"]["samples"]["cpu"], "wall": project["cost"]["samples"]["wall"],
           "ngspice_runs": project["cost"]["samples"]["runs"]},
        "nominal": project["nominal"] | {"cpu": project["cost"]["nominal"]["cpu"],
                                         "wall": project["cost"]["nominal"]["wall"],
                                         "table_delay": project["table_nominal"][0],
                                         "table_slew": project["table_nominal"][1]},
    } | ({"skewness_probe": probe} if probe else {})


def write_fixtures(root: Path, command: str) -> None:
    probe_path = root / "skew_probe.json"
    probes = json.loads(probe_path.read_text()) if probe_path.is_file() else []
    for name in POINTS:
        supply, edge, label = POINTS[name]
        chosen = [entry for entry in probes if entry["edge"] == edge and entry["label"] == label
                  and entry["table"].endswith(f"_{name}")]
        probe = None
        if chosen:
            probe = {"configuration_seed": SKEW_SEED, "count": PROJECT_SAMPLES,
                     "delay_skewness": chosen[0]["delay"][2], "slew_skewness": chosen[0]["transition"][2]}
        data = fixture(root, name, command, probe)
        path = HERE / f"inv_{name}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"wrote {path.relative_to(PROJECT)}", flush=True)


def floor_run(root: Path, name: str, command: str) -> dict:
    """FLOOR_SAMPLES samples of one floor point through the project's own Monte Carlo path, on one
    worker, with the configuration seed of the project's run and an identity of its own"""
    cell, pin, supply, edge, label = FLOOR_POINTS[name]
    kit = load_kit(KIT)
    data = {"kit": KIT, "cells": [cell], "variants": [VARIANT], "supplies": list(SUPPLIES),
            "temperature": TEMPERATURE, "samples": PROJECT_SAMPLES, "seed": PROJECT_SEED}
    config = configuration.check(data, kit.nom_voltage, f"floor run {name}")
    context = Run(config, kit, root / "build", 1, progress=False)
    modellib.write(kit, root / "build" / "models")
    context.write_netlists()
    context.scale_slews()
    if context.unscaled:
        raise ReferenceError(f"no slew scale: {context.unscaled}")

    # find the table and its point
    tables = context.characterise_arcs()
    chosen = [table for table in tables if table.variant == VARIANT and table.arc.pin == pin
              and round(table.supply, 3) == supply and table.edge == edge]
    if len(chosen) != 1:
        raise ReferenceError(f"floor run {name}: {len(chosen)} tables of {cell} {pin} input {edge} at {supply} V")
    table = chosen[0]
    if table.status == "fail":
        raise ReferenceError(f"nominal table {table.label} failed: {table.note}")
    found = {point_label: (slew, load) for point_label, slew, load in candidates(table)}
    slew, load = found[label]
    request = montecarlo.Request(table, label, slew, load, FLOOR_SAMPLES,
                                 montecarlo.identity(table, label) + f", {FLOOR_SAMPLES} floor samples")

    # run the samples and keep their cost beside the cache
    before = dict(pool.stats)
    montecarlo.simulate(context, [request], f"floor samples {name}")
    if request.failure:
        raise ReferenceError(f"floor samples {name}: {request.failure}")
    path = record_path(root, f"floor-{name}")
    if pool.stats["runs"] > before["runs"]:
        cost = {key: pool.stats[key] - before[key] for key in ("cpu", "wall", "runs")}
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(cost, indent=1) + "\n")
    elif not path.is_file():
        raise ReferenceError(f"the floor deck {name} came from the cache without its run record {path}")
    cost = json.loads(path.read_text())
    delays = [value[0] for value in request.values]
    slews = [value[1] for value in request.values]
    if len(delays) != FLOOR_SAMPLES:
        raise ReferenceError(f"floor samples {name}: {len(delays)} of {FLOOR_SAMPLES} samples")
    units = context.header
    data = {
        "comment": (f"Generated by {command} (from the project folder, with PDK_ROOT={os.environ.get('PDK_ROOT')}) "
                    f"through montecarlo.simulate on one worker, cache under {root}. Do not edit. "
                    f"{FLOOR_SAMPLES} Monte Carlo samples of one point in one tt_mm deck, in sample order. Times "
                    f"are in the library's time unit, loads in its capacitance unit, CPU and wall time in "
                    f"seconds."),
        "command": command,
        "point": {"cell": cell, "variant": VARIANT, "name": table.name, "kit": KIT, "temperature": TEMPERATURE,
                  "arc": f"{table.arc.pin}->{table.arc.output}", "side": [list(entry) for entry in table.arc.side],
                  "sense": table.arc.sense, "input_edge": table.edge,
                  "output_edge": table.arc.output_edge(table.edge), "supply": table.supply, "label": label,
                  "slew": slew, "load": load, "time_unit": units.time_unit,
                  "capacitive_load_unit": f"{units.capacitive_load_unit[0]:g}{units.capacitive_load_unit[1]}"},
        "configuration_seed": PROJECT_SEED, "identity": request.identity,
        "seed": montecarlo.seed(PROJECT_SEED, request.identity), "section": request.section,
        "count": len(delays), "step": request.step, "length": request.length, "runs": request.runs,
        "cpu": cost["cpu"], "wall": cost["wall"], "ngspice_runs": cost["runs"],
        "delay": delays, "slew": slews,
    }
    print(f"floor {name}: {len(delays)} samples at step {request.step:.6g}, {request.runs} run(s), "
          f"{cost['cpu']:.1f} s CPU; slew skewness {moments(slews)[2]:.3f}, 99.865 % point "
          f"{numpy.quantile(slews, stats.UPPER_PROBABILITY):.6g}", flush=True)
    return data


def floor_fixtures(root: Path, command: str) -> None:
    for name in FLOOR_POINTS:
        data = floor_run(root, name, command)
        path = HERE / f"{name}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"wrote {path.relative_to(PROJECT)}", flush=True)


def main(argv=None) -> int:
    argv = sys.argv if argv is None else argv
    parser = argparse.ArgumentParser(description="Reference Monte Carlo run of the baseline INV")
    parser.add_argument("--root", type=Path, default=Path("/tmp/reference"), help="run folders and cache")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("skew", help="200-sample skewness probe of the 0.60 V candidate points")
    commands.add_parser("memory", help=f"{PROBE_SAMPLES}-copy probe of CPU time and memory")
    commands.add_parser("reference", help="both reference decks, scheduled by the memory probe")
    commands.add_parser("project", help="the project's own samples and same-step nominal")
    commands.add_parser("fixtures", help="write the fixtures from the cache and the run records")
    commands.add_parser("floor", help=f"{FLOOR_SAMPLES}-sample floor decks of the INV and NOR2 B at 0.60 V, "
                                      "one after the other on one worker")
    one = commands.add_parser("deck", help="one reference deck alone")
    one.add_argument("point", choices=sorted(POINTS))
    one.add_argument("copies", type=int)
    arguments = parser.parse_args(argv[1:])
    logging.basicConfig(level=logging.INFO, format="%(message)s")
    root = arguments.root.resolve()
    root.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")

    # every step in order unless one is named
    step = arguments.command or "all"
    try:
        if step in ("skew", "all"):
            found = skew_probe(root, 2)
            (root / "skew_probe.json").write_text(json.dumps(found, indent=1) + "\n")
        if step == "deck":
            run_reference(root, arguments.point, arguments.copies)
        if step in ("memory", "reference", "all"):
            found = memory_probe(root)
        if step in ("reference", "all"):
            reference_runs(root, found)
        if step == "project":
            for name in POINTS:
                project_run(root, name)
        if step in ("fixtures", "all"):
            write_fixtures(root, command_text(argv))
        if step == "floor":
            floor_fixtures(root, command_text(argv))
    except (ReferenceError, montecarlo.MonteCarloError) as error:
        print(f"run_reference: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
