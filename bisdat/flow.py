"""Run stages"""

import fcntl
import logging
import os
import re
import shutil
import struct
import tempfile
import time
from pathlib import Path

from bisdat import config as configuration
from bisdat import grid, liberty, modellib, netlist, pool
from bisdat.characterise import (ARC_PCT, ARC_PS, TARGET_PCT, TARGET_PS, Run, corner_name, heldout, montecarlo,
                                 stepcheck)
from bisdat.kit import load_kit

log = logging.getLogger("bisdat")

OUTPUTS = ("lib", "corners", "models", "netlists", "report", "runs")

# The lock file in the build folder, which holds the running process's number
LOCK = "bisdat.lock"
LOCK_READS = 100

# Outputs of an earlier run are moved into a new folder of this prefix before they are removed
ASIDE = ".emptied-"

CACHE_SHARD = re.compile(r"[0-9a-f]{2}")

# ioctl that reads the inode flags, and its immutable and append-only bits (linux/fs.h)
FS_IOC_GETFLAGS = 0x80086601
FS_IMMUTABLE = 0x10
FS_APPEND = 0x20

# The locked limits file names this corner itself
LOCKED_CORNER = "tt_025C_1v80"

# The name that signoff gives signoff/bisdat.toml, the first part of each of its pending keys
SIGNOFF_NAME = "bisdat"


class BuildError(RuntimeError):
    pass


def read_config(path):
    data, source = configuration.read(path)
    kit = load_kit(configuration.check_kit(data.get("kit", "sky130A")))
    return configuration.check(data, kit.nom_voltage, source), kit


def prepare_build(build: Path):
    """Make the build folder and show that it takes a file, before anything in it is removed. A
    folder that holds files but neither a lock nor a cache was not made by bisdat, and its lib or
    report folders are the user's own, so it is refused."""
    if build.is_dir() and any(build.iterdir()) and not (build / LOCK).exists() and not (build / "cache").exists():
        raise BuildError(f"build folder {build} holds files but was not made by bisdat run; give a new or "
                         f"empty folder")
    try:
        build.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=build):
            pass
    except FileExistsError:
        raise BuildError(f"build folder {build} is a file") from None
    except NotADirectoryError:
        raise BuildError(f"build folder {build} lies under a file") from None
    except OSError as error:
        raise BuildError(f"build folder {build} is not writable ({error.strerror})") from None


def lock_build(build: Path):
    """Hold the build folder for this run, or refuse it with the process that holds it. The
    kernel drops the lock when the process ends, however it ends."""
    path = build / LOCK
    try:
        handle = open(path, "a+")
    except OSError as error:
        raise BuildError(f"cannot open the lock {path}: {error.strerror}") from None
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        # the holder writes its number just after it takes the lock, so an empty file is read again
        for _ in range(LOCK_READS):
            handle.seek(0)
            holder = handle.read().strip()
            if holder:
                break
            time.sleep(0.01)
        handle.close()
        raise BuildError(f"build folder {build} is in use by another bisdat run (process {holder or 'unknown'}); "
                         f"wait for it to end or give another --build") from None
    handle.seek(0)
    handle.truncate()
    handle.write(f"{os.getpid()}\n")
    handle.flush()
    return handle


def check_cache(build: Path):
    """Every cache entry must be a file in a folder of its key's first two digits"""
    cache = build / "cache"
    if not cache.exists() and not cache.is_symlink():
        return
    if not cache.is_dir():
        raise BuildError(f"cache {cache} is not a folder")
    for shard in os.scandir(cache):
        if shard.is_dir():
            if flags(shard.path) & (FS_IMMUTABLE | FS_APPEND) or not os.access(shard.path, os.W_OK | os.X_OK):
                raise BuildError(f"cache folder {shard.path} cannot be written (immutable, append-only or "
                                 f"read-only); remove or fix it")
            for entry in os.scandir(shard.path):
                if entry.name.endswith(".json") and not entry.is_file():
                    raise BuildError(f"cache entry {entry.path} is a folder, not a file; remove it")
        elif CACHE_SHARD.fullmatch(shard.name):
            raise BuildError(f"cache folder {shard.path} is a file, not a folder; remove it")
    try:
        with tempfile.TemporaryFile(dir=cache):
            pass
    except OSError as error:
        raise BuildError(f"cache {cache} is not writable ({error.strerror})") from None


def flags(path: str) -> int:
    """The inode flags of a file or folder (chattr), or 0 where the file system has none"""
    try:
        descriptor = os.open(path, os.O_RDONLY | os.O_NOFOLLOW | os.O_NONBLOCK)
    except OSError:
        return 0
    try:
        return struct.unpack("l", fcntl.ioctl(descriptor, FS_IOC_GETFLAGS, b"\0" * 8))[0]
    except OSError:
        return 0
    finally:
        os.close(descriptor)


def check_removable(folder: Path):
    """Refuse a folder whose tree holds an entry that cannot be removed: one marked immutable or
    append-only, or one in a folder that this user cannot write or read"""
    def unread(error):
        raise BuildError(f"cannot empty {folder}: cannot read {error.filename} ({error.strerror})")

    for entry in [folder] + [Path(root) / name for root, folders, files in os.walk(folder, onerror=unread)
                             for name in folders + files]:
        if entry.is_symlink():
            continue
        if flags(str(entry)) & (FS_IMMUTABLE | FS_APPEND):
            raise BuildError(f"cannot empty {folder}: {entry} is immutable or append-only (chattr)")
        if entry.is_dir() and not os.access(entry, os.W_OK | os.X_OK):
            raise BuildError(f"cannot empty {folder}: {entry} is not writable")


def empty_outputs(build: Path):
    """Move every output folder aside, and remove them only when all of them moved, so that the
    run either empties all of them or none"""
    present = [build / name for name in OUTPUTS if (build / name).exists() or (build / name).is_symlink()]
    present += sorted(build.glob(f"{ASIDE}*"))
    for folder in present:
        if folder.is_dir() and not folder.is_symlink():
            check_removable(folder)
    if not present:
        return
    try:
        aside = Path(tempfile.mkdtemp(prefix=ASIDE, dir=build))
    except OSError as error:
        raise BuildError(f"cannot empty the outputs: {build}: {error.strerror}") from None
    moved = []
    for folder in present:
        try:
            os.rename(folder, aside / folder.name)
        except OSError as error:
            # put back what moved, so that nothing was emptied
            for earlier in reversed(moved):
                os.rename(aside / earlier.name, earlier)
            aside.rmdir()
            raise BuildError(f"cannot empty {folder}: {error.strerror}; nothing was removed") from None
        moved.append(folder)
    try:
        shutil.rmtree(aside)
    except OSError as error:
        raise BuildError(f"the earlier outputs were moved to {aside} but cannot be removed: {error.strerror} "
                         f"({error.filename})") from None


def write_corners(path: Path, corners: list[tuple[str, float, float, Path | None]], build: Path):
    """One signoff corner per supply of the run, less the locked one; a corner whose Liberty was
    not written has no lib, which signoff reports as that corner left out"""
    lines = ["# Generated by bisdat run: one signoff corner per supply, less the locked one", ""]
    for name, vdd, temperature, lib in corners:
        if name == LOCKED_CORNER:
            continue
        lines += ["[[corner]]", f'name = "{name}"', 'process = "tt"', f"vdd = {vdd}", f"temp = {temperature:g}"]
        if lib is not None:
            lines.append(f'lib = ["{lib.relative_to(build.parent)}"]')
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def signoff_key(name: str, corner: str) -> str:
    """The pending key under which signoff reports a cell, or a whole corner, left out"""
    return f"{SIGNOFF_NAME}:liberty:{name + '/' if name else ''}{corner}/present"


def lowest_supplies(config, models) -> dict[str, tuple[float | None, list[float]]]:
    """Each cell's lowest supply at which it is written, or None, and the supplies above that one
    at which it is left out"""
    lowest = {}
    for cell in config.cells:
        for variant in config.variants:
            name = netlist.liberty_name(cell, variant)
            written = [supply for supply in config.supplies if name in models[supply]]
            low = min(written) if written else None
            gaps = sorted((supply for supply in config.supplies if low is not None and supply > low
                           and name not in models[supply]), reverse=True)
            lowest[name] = (low, gaps)
    return lowest


def supply_text(entry) -> str:
    low, gaps = entry
    text = f"{low:.3f} V" if low is not None else "none"
    if low is not None and gaps:
        text += f" (left out above it at {', '.join(f'{supply:.3f}' for supply in gaps)} V)"
    return text


def cell_text(text: str) -> str:
    """Text for a Markdown table cell"""
    return text.replace("|", "\\|")


def left_out(misses) -> dict[tuple[str, str], list[str]]:
    """Reasons of each cell or corner left out, in the order of the misses"""
    rows = {}
    for name, corner, reason in misses:
        rows.setdefault((name, corner), []).append(reason)
    return rows


def pending_rows(misses) -> list[str]:
    """One signoff/pending row per cell or corner left out, with its first measured reason. A corner
    with no Liberty has its own row only, because signoff judges no cell there."""
    lines = []
    empty = {corner for name, corner, _ in misses if not name}
    for (name, corner), reasons in left_out(misses).items():
        if name and corner in empty:
            continue
        more = f" (and {len(reasons) - 1} more)" if len(reasons) > 1 else ""
        lines.append(f"{signoff_key(name, corner)}  {reasons[0]}{more}")
    return lines


def fo4_rows(stages, config, kit):
    """Fanout-of-four delays and slews in ns per variant and supply, or the reason they are missing"""
    rows = []
    nanoseconds = kit.units.time * 1e9
    for variant in config.variants:
        for supply in sorted(set(config.supplies) | {kit.nom_voltage}, reverse=True):
            if (variant, supply) in stages.fo4:
                delays, slews = stages.fo4_delays[variant, supply], stages.fo4[variant, supply]
                rows.append((variant, supply, [delays["rise"] * nanoseconds, delays["fall"] * nanoseconds,
                                               slews["rise"] * nanoseconds, slews["fall"] * nanoseconds]))
            else:
                rows.append((variant, supply, stages.unscaled.get((variant, supply), "not run")))
    return rows


def write_fo4_csv(path: Path, rows):
    lines = ["# Generated by bisdat run: fanout-of-four inverter of each variant, delays of the measured stage",
             "variant,supply_v,delay_rise_ns,delay_fall_ns,slew_rise_ns,slew_fall_ns,reason"]
    for variant, supply, figures in rows:
        if isinstance(figures, str):
            reason = figures.replace('"', "'")
            lines.append(f'{variant},{supply:.3f},,,,,"{reason}"')
        else:
            lines.append(f"{variant},{supply:.3f}," + ",".join(f"{value:.6g}" for value in figures) + ",")
    path.write_text("\n".join(lines) + "\n")


def simulation_text(counts) -> str:
    """ngspice runs and CPU time of this run, and the share of netlist loading among the runs that
    printed it"""
    text = (f"{counts['runs']} ngspice runs and {counts['hits']} cache hits. The runs took {counts['cpu']:.0f} s "
            f"of ngspice CPU time and {counts['wall']:.0f} s of elapsed time, summed over the workers.")
    if counts["loaded_wall"]:
        text += (f" Of the {counts['runs'] - counts['unloaded']} runs that printed it (option acct), ngspice's "
                 f"netlist loading time, the model load and the deck's parsing by its own clock, was "
                 f"{counts['load']:.0f} s of their {counts['loaded_wall']:.0f} s elapsed, a share of "
                 f"{100.0 * counts['load'] / counts['loaded_wall']:.1f} %.")
    elif counts["runs"]:
        text += " No run printed its netlist loading time, so its share is not known."
    if counts["unloaded"] and counts["loaded_wall"]:
        text += f" {counts['unloaded']} runs printed no loading time and are not in that share."
    if counts["hits"]:
        text += " Cache hits hold no times, so the cost behind their results is not in these figures."
    return text


def write_report(path: Path, tables, misses, config, seconds, fo4=(), lowest=None, counts=None):
    lines = [f"# bisdat run report", "",
             f"Configuration {config.source}, {len(tables)} tables, {seconds:.0f} s wall time, "
             f"{config.temperature:g} C.",
             f"Refinement target {TARGET_PCT} % or {TARGET_PS} ps between points "
             f"(arc bound {ARC_PCT} % or {ARC_PS} ps).", ""]
    if counts is not None:
        lines += ["## Simulation time", "", simulation_text(counts), ""]
    lines += ["## Fanout-of-four inverter", "",
              "Each variant's INV driving four copies of itself, after two shaping stages; delays of the",
              "measured stage at the delay thresholds, slews of its output, in ns.", "",
              "| Variant | Supply (V) | Delay rise | Delay fall | Slew rise | Slew fall |", "|---|---|---|---|---|---|"]
    for variant, supply, figures in fo4:
        if isinstance(figures, str):
            lines.append(f"| {variant} | {supply:.3f} | {cell_text(figures)} | | | |")
        else:
            lines.append(f"| {variant} | {supply:.3f} | " + " | ".join(f"{value:.4g}" for value in figures) + " |")
    if lowest is not None:
        lines += ["", "## Lowest supply", "",
                  "The lowest supply at which every table and pin of the cell characterises within bound, and the",
                  "supplies above it at which the cell is left out.", "",
                  "| Cell | Lowest supply | Left out above it (V) |", "|---|---|---|"]
        for name, (low, gaps) in lowest.items():
            lines.append(f"| {name} | {f'{low:.3f} V' if low is not None else 'none'} | "
                         f"{', '.join(f'{supply:.3f}' for supply in gaps)} |")
    lines += ["", "## Tables", "",
              "Unseen points: a third of the way in slew and two thirds in load of the first, middle and",
              "last rectangle along each axis, judged against the arc bound.", "",
              "| Table | Status | Index | Worst centre (%) | Worst centre (ps) | Worst unseen (%) | Worst unseen (ps) |",
              "|---|---|---|---|---|---|---|"]
    for table in tables:
        size = f"{len(table.grid.slews)}x{len(table.grid.loads)}"
        cells = [table.label, table.status, size]
        for figure in (table.worst, table.unseen):
            if figure:
                _, absolute, relative, _ = figure
                cells += [f"{relative:.2f}", f"{absolute:.2f}"]
            else:
                cells += ["", ""]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "## Left out", ""]
    lines += [f"- {miss_line(miss)}" for miss in misses] or ["None."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def miss_line(miss) -> str:
    name, corner, reason = miss
    return f"{name}/{corner}: {reason}" if name else f"{corner}: {reason}"


def summary(written, misses, build: Path, lowest=None) -> str:
    """One block for the end of a run: each Liberty with its cell count, each cell left out by its
    signoff key, and each cell's lowest supply"""
    lines = [f"bisdat: wrote {path.relative_to(build.parent)} with {count} cells" for path, count in written]
    if not written:
        lines.append("bisdat: no Liberty written")
    for (name, corner), reasons in left_out(misses).items():
        lines.append(f"bisdat: left out {signoff_key(name, corner)}: {reasons[0]}")
    for name, entry in (lowest or {}).items():
        lines.append(f"bisdat: lowest supply of {name}: {supply_text(entry)}")
    lines.append(f"bisdat: report in {(build / 'report' / 'summary.md').relative_to(build.parent)}")
    return "\n".join(lines)


def write_step_check(path: Path, context, comparisons, misses, cost, sample_text=()):
    lines = ["# bisdat time step check", ""] + stepcheck.report_lines(context, comparisons, misses)
    lines += ["", "## Monte Carlo", ""] + list(sample_text)
    lines += ["", f"The check made {cost['runs']} ngspice runs and {cost['hits']} cache hits, which took "
                  f"{cost['cpu']:.0f} s of ngspice CPU time and {cost['wall']:.0f} s of elapsed time."]
    if misses:
        lines += ["", "## Missed", ""] + [f"- {stepcheck.miss_line(context, miss)}" for miss in misses]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_spread_csv(path: Path, spreads, config, kit):
    """Statistics of every simulated point"""
    header = ("cell,pin,output,output_edge,corner,point,slew,load,figure,samples,seed,runs,table_nominal,nominal,"
              "mean,mean_shift,sigma,skewness,lower_empirical,lower_reached,upper_empirical,upper_reached,form,"
              "shift,log_mean,log_sigma,model_mean_shift,model_sigma,model_skewness,lower_tail,upper_tail,"
              "early_sigma,late_sigma")
    lines = [f"# Generated by bisdat run from its Monte Carlo runs, configuration {config.source}; times in "
             f"{kit.header.time_unit}, loads in the library's capacitance unit; nominal is the same-step tt copy "
             f"beside the samples, table_nominal the nominal table's entry", header]
    for spread in spreads:
        table = spread.table
        entry = table.grid.measured[grid.key(spread.slew, spread.load)]
        for column, (figure, values) in enumerate((("delay", spread.delay), ("transition", spread.transition))):
            lines.append(",".join([
                table.name, table.arc.pin, table.arc.output, table.arc.output_edge(table.edge), table.corner,
                f'"{spread.label}"', f"{spread.slew:.6g}", f"{spread.load:.6g}", figure, str(values.count),
                str(spread.seed), str(spread.runs)] + [f"{value:.6g}" for value in (
                    entry[column], values.nominal, values.mean, values.mean_shift, values.sigma, values.skewness,
                    values.lower_empirical)] + [str(values.lower_reached).lower(), f"{values.upper_empirical:.6g}",
                    str(values.upper_reached).lower(), values.form] + [f"{value:.6g}" for value in (
                    values.shift, values.log_mean, values.log_sigma, values.model_mean_shift, values.model_sigma,
                    values.model_skewness, values.lower_tail, values.upper_tail, values.early_sigma,
                    values.late_sigma)]))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def run(config_path=None, build: Path = Path("build"), workers: int = 0, progress: bool = True,
        check_step: bool = False, check_sigma: bool = False) -> int:
    started = time.time()
    config, kit = read_config(config_path)
    workers = configuration.check_workers(workers, "--workers")
    workers = workers or config.workers or os.cpu_count() or 1
    build = Path(build).resolve()
    version = next(line for line in pool.ngspice_version().splitlines() if "ngspice-" in line).strip(" *")
    prepare_build(build)
    lock = lock_build(build)
    log.info("using %s", version)
    try:
        return characterise(config, kit, build, workers, progress, check_step, started, check_sigma)
    finally:
        lock.close()


def characterise(config, kit, build: Path, workers: int, progress: bool, check_step: bool, started: float,
                 check_sigma: bool = False) -> int:
    """The run on a build folder that this process holds"""
    check_cache(build)
    empty_outputs(build)
    log.info("characterising %s, %s at %s V with %d workers", ", ".join(config.cells),
             ", ".join(config.variants), ", ".join(f"{v:g}" for v in config.supplies), workers)

    before = dict(pool.stats)
    stages = Run(config, kit, build, workers, progress)
    log.info("writing the reduced model library")
    model_lib = modellib.write(kit, build / "models")
    log.info("writing netlists")
    stages.write_netlists()
    try:
        montecarlo.check_samples(config.samples, stages.subckts)
    except montecarlo.MonteCarloError as error:
        raise BuildError(f"{config.source}: {error}") from None

    # stop before any ngspice run when a netlist needs a device that the reduced library lacks
    missing = modellib.undefined_devices(sorted((build / "netlists").glob("*.sp")), model_lib)
    if missing:
        path, device = missing[0]
        more = f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""
        raise BuildError(f"netlist {path.relative_to(build.parent)} instantiates {device}, which the reduced model "
                         f"library {model_lib.relative_to(build.parent)} does not define{more}")

    log.info("scaling slews by the fanout-of-four inverter")
    stages.scale_slews()
    for (variant, supply), ratio in stages.ratios.items():
        log.info("  %s %.3f V: rise x%.3g, fall x%.3g", variant, supply, ratio["rise"], ratio["fall"])
    log.info("characterising arcs")
    tables = stages.characterise_arcs()
    if check_step:
        log.info("checking the time step at the corners and least-resolved points of every written table")
        check_before = dict(pool.stats)
        comparisons, step_misses = stages.check_steps(tables)
        check_cost = {name: pool.stats[name] - check_before[name] for name in ("runs", "hits", "cpu", "wall")}
    log.info("characterising pin capacitance and leakage")
    pins = stages.characterise_pins()
    models, misses = stages.models(tables, pins)
    log.info("Monte Carlo at the corners and centre of every table of the cells written")
    spreads = stages.characterise_spread(models, misses)
    if check_step:
        log.info("checking the time step of Monte Carlo corner decks")
        sample_before = dict(pool.stats)
        sample_problem, checked, samples, sample_misses = "", [], [], []
        try:
            found = montecarlo.check_step(stages, spreads, stepcheck.FINER)
        except montecarlo.MonteCarloError as error:
            found, sample_problem = [], str(error)
        bound = stages.time(stepcheck.STEP_PS * 1e-12)
        for point, values in found:
            if isinstance(values, str):
                checked.append((point, [], [], values))
                sample_problem = sample_problem or f"{point.table.label}: {values}"
                continue
            compared = stepcheck.sample_comparisons(point, values)
            missed = [comparison for comparison in compared if comparison.excess(bound) > 1.0]
            checked.append((point, compared, missed, ""))
            samples += compared
            sample_misses += missed
        check_cost = {name: value + pool.stats[name] - sample_before[name] for name, value in check_cost.items()}
    if check_sigma:
        log.info("checking the written sigma at the held-out points")
        try:
            sigma_comparisons = stages.check_sigma(tables)
        except heldout.HeldOutError as error:
            sigma_comparisons, sigma_error = [], str(error)
        else:
            sigma_error = ""

    corners, written = [], []
    for supply in config.supplies:
        corner = corner_name(supply, config.temperature)
        if not models[supply]:
            misses.append(("", corner, "no cell characterised, corner not written"))
            corners.append((corner, supply, config.temperature, None))
            continue
        path = build / "lib" / f"bisdat_{corner}.lib"
        liberty.write(path, f"bisdat_{corner}", corner, supply, config.temperature, kit.header, kit.units,
                      list(models[supply].values()), config.source)
        corners.append((corner, supply, config.temperature, path))
        written.append((path, len(models[supply])))
    write_corners(build / "corners" / "bisdat.corners.toml", corners, build)
    counts = {name: pool.stats[name] - before[name] for name in ("runs", "hits", "cpu", "wall", "load",
                                                                  "loaded_wall", "unloaded")}
    fo4 = fo4_rows(stages, config, kit)
    lowest = lowest_supplies(config, models)
    write_report(build / "report" / "summary.md", tables, misses, config, time.time() - started, fo4, lowest,
                 counts)
    write_fo4_csv(build / "report" / "fo4.csv", fo4)
    write_spread_csv(build / "report" / "montecarlo.csv", spreads, config, kit)
    (build / "report" / "misses.txt").write_text("".join(f"{miss_line(miss)}\n" for miss in misses))
    (build / "report" / "pending-rows.txt").write_text("".join(f"{row}\n" for row in pending_rows(misses)))
    print(summary(written, misses, build, lowest), flush=True)
    status = 0
    if check_step:
        sample_text = stepcheck.sample_lines(stages, checked, "" if checked else sample_problem)
        write_step_check(build / "report" / "step-check.md", stages, comparisons, step_misses, check_cost,
                         sample_text)
        for miss in step_misses + sample_misses:
            print(f"bisdat: step check missed: {stepcheck.miss_line(stages, miss)}", flush=True)
        if sample_problem:
            print(f"bisdat: step check failed: {sample_problem}", flush=True)
            status = 1
        comparisons, step_misses = comparisons + samples, step_misses + sample_misses
        if step_misses or not comparisons:
            print(f"bisdat: step check failed: {len(step_misses)} of {len(comparisons)} values differ "
                  f"from a {stepcheck.FINER} times finer step by more than {stepcheck.STEP_PCT:g} % and "
                  f"{stepcheck.STEP_PS:g} ps", flush=True)
            status = 1
        elif not sample_problem:
            print(f"bisdat: step check passed: {len(comparisons)} values within {stepcheck.STEP_PCT:g} % or "
                  f"{stepcheck.STEP_PS:g} ps of a {stepcheck.FINER} times finer step", flush=True)
    if check_sigma:
        lines = (["# bisdat held-out sigma check", ""] + heldout.report_lines(stages, sigma_comparisons)
                 if sigma_comparisons else ["# bisdat held-out sigma check", "", f"The check could not run: {sigma_error}"])
        (build / "report" / "heldout-sigma.md").write_text("\n".join(lines) + "\n")
        failed = [comparison for comparison in sigma_comparisons if not comparison.passed]
        for comparison in failed:
            print(f"bisdat: held-out sigma missed: {comparison.point.name} {comparison.figure}: "
                  f"{comparison.problem or f'variance ratio {comparison.ratio:.4f} outside {comparison.low:.4f} to {comparison.high:.4f}'}",
                  flush=True)
        if failed or not sigma_comparisons:
            print(f"bisdat: held-out sigma check failed: {len(failed)} of {len(sigma_comparisons)} comparisons missed"
                  + (f" ({sigma_error})" if sigma_error else ""), flush=True)
            status = 1
        else:
            print(f"bisdat: held-out sigma check passed: {len(sigma_comparisons)} comparisons inside their F interval",
                  flush=True)
    print(f"bisdat: done in {time.time() - started:.0f} s wall time, {counts['cpu']:.0f} s of ngspice CPU time "
          f"in {counts['runs']} runs, {counts['hits']} results from the cache", flush=True)
    return status
