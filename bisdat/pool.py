"""Simulation pool and cache"""

import hashlib
import json
import logging
import os
import re
import resource
import signal
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from dataclasses import dataclass, replace
from multiprocessing import resource_tracker as multiprocessing_tracker
from pathlib import Path

import psutil
from joblib import Parallel, delayed
from joblib.externals.loky.backend import resource_tracker as loky_tracker
from tqdm import tqdm

log = logging.getLogger(__name__)

# Counts of this process, and the ngspice CPU time and netlist loading time of the runs it made
stats = {"hits": 0, "runs": 0, "corrupt": 0, "retried": 0, "cpu": 0.0, "wall": 0.0, "load": 0.0,
         "loaded_wall": 0.0, "unloaded": 0}

MEASURE = re.compile(r"^\s*\.meas(?:ure)?\s+(?:tran|dc|ac)\s+(\S+)", re.I | re.M)
REFERENCE = re.compile(
    r"""^[ \t]*\.(?:inc(?:lude)?|lib)[ \t]+("[^"]+"|'[^']+'|[^\s"']+)([ \t]+[^\s;$]\S*)?""", re.I | re.M
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A singular matrix that gmin or source stepping recovers from is only a warning, so the lines
# that end a run are the ones below
RUN_ERRORS = re.compile(
    r"^\s*error\b|timestep too small|no such vector|unknown subckt|could not find|error on line"
    r"|simulation\(s\) aborted|simulation interrupted|analysis not run",
    re.I,
)
MEASURE_FAILURE = re.compile(r"^\s*(?:error: measure\s|\.meas.*failed!\s*$)", re.I)
LOG_TAIL = 30

# ngspice reads the .spiceinit of its working folder in place of the one in HOME. This build runs
# two threads whatever OMP_NUM_THREADS says, so every run folder pins it to one. Its acct option
# prints the netlist loading time, most of which is the model load, by the wall clock.
SPICEINIT = "* bisdat run folder\nset num_threads=1\noption acct\n"
LOADING = re.compile(rf"^Netlist loading time = ({NUMBER})\s*$", re.M)

# Seconds between a worker's looks at whether the run that started it is still alive
OWNER_POLL = 0.5

# Memory of one device instance in a running deck, in bytes
INSTANCE_BYTES = 0.9e6

# Every run folder sits at this place under the run folder root, so decks name build files by a
# path relative to it
FOLDER_DEPTH = Path("deck")


class PoolError(RuntimeError):
    pass


@dataclass
class Deck:
    name: str
    text: str
    options: tuple[str, ...] = ()   # more .spiceinit lines, such as set ngbehavior=hsa

    @property
    def spiceinit(self) -> str:
        return SPICEINIT + "".join(f"{line}\n" for line in self.options)


@dataclass
class Result:
    name: str
    key: str
    values: dict[str, float]
    failed: list[str]
    cached: bool
    error: str | None
    log: Path | None
    cpu: float = 0.0                # ngspice user and system time in s, 0 when cached
    wall: float = 0.0               # elapsed time of the ngspice run in s, 0 when cached
    load: float | None = None       # ngspice's netlist loading time in s, None when not reported

    def tail(self, lines: int = 3) -> str:
        """Last lines of a failed run's log, joined on one line"""
        if not self.error:
            return ""
        text = [line.strip() for line in self.error.splitlines() if line.strip()]
        return " | ".join(text[:1] + text[-lines:] if len(text) > lines else text)


_version = None
_files = {}

# The worker's watch on its run, and the ngspice it is running
_watching = False
_running = None


def ngspice_version() -> str:
    """The whole text of `ngspice -v`, which the cache key holds"""
    global _version
    if _version is None:
        try:
            completed = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
        except FileNotFoundError:
            raise PoolError("ngspice not found on PATH") from None
        except subprocess.TimeoutExpired:
            raise PoolError("ngspice -v did not answer within 60 s") from None
        if "ngspice-" not in completed.stdout:
            raise PoolError(f"ngspice -v printed no version (exit status {completed.returncode})")
        _version = completed.stdout
    return _version


def spinit_text() -> str:
    """The spinit file that ngspice reads before any deck, found beside the binary"""
    candidates = []
    if os.environ.get("SPICE_SCRIPTS"):
        candidates.append(Path(os.environ["SPICE_SCRIPTS"]) / "spinit")
    binary = shutil.which("ngspice")
    if binary:
        candidates.append(Path(binary).resolve().parent.parent / "share" / "ngspice" / "scripts" / "spinit")
    for path in candidates:
        if path.is_file():
            return path.read_text(errors="replace")
    return ""


def _references(text, folder):
    paths = []
    for match in REFERENCE.finditer(text):
        # Skip section headers inside a library (.lib with one word)
        if match.group(0).lstrip()[:4].lower() == ".lib" and not match.group(2):
            continue
        name = os.path.expanduser(os.path.expandvars(match.group(1).strip("\"'")))
        paths.append(folder / name)
    return paths


def _file_entry(path):
    status = path.stat()
    stamp = (status.st_size, status.st_mtime_ns)
    entry = _files.get(path)
    if entry is None or entry[0] != stamp:
        data = path.read_bytes()
        refs = _references(data.decode("utf-8", "replace"), path.parent)
        entry = (stamp, hashlib.sha256(data).hexdigest(), refs)
        _files[path] = entry
    return entry[1], entry[2]


def deck_key(text: str, folder: Path | None = None, spiceinit: str | None = None) -> str:
    """SHA-256 of the deck, ngspice's version text, the init files it reads and every file that
    the deck reaches, with relative paths taken from the run folder"""
    folder = Path(folder) if folder is not None else Path.cwd()
    digest = hashlib.sha256()
    for part in (text, ngspice_version(), spinit_text(), SPICEINIT if spiceinit is None else spiceinit):
        digest.update(part.encode() + b"\0")

    # walk every netlist and model file the deck reaches
    pending = [(path, "deck") for path in _references(text, folder)]
    seen = set()
    while pending:
        path, parent = pending.pop(0)
        path = Path(os.path.abspath(path))
        if path in seen:
            continue
        if not path.is_file():
            raise FileNotFoundError(f"model file {path} (referenced from {parent}) does not exist")
        seen.add(path)
        file_digest, refs = _file_entry(path)
        digest.update(b"\0" + file_digest.encode())
        pending += [(ref, path) for ref in refs]
    return digest.hexdigest()


def _entry_digest(values, failed):
    return hashlib.sha256(json.dumps([values, failed], sort_keys=True).encode()).hexdigest()


def _cache_path(cache_dir, key):
    return Path(cache_dir) / key[:2] / f"{key}.json"


def _read_cache(cache_dir, key):
    """Cached (values, failed measures), or None"""
    path = _cache_path(cache_dir, key)
    if path.is_dir():
        raise PoolError(f"cache entry {path} is a folder, not a file; remove it")
    if not path.exists():
        return None
    try:
        entry = json.loads(path.read_text())
        values = {name: float(value) for name, value in entry["values"].items()}
        failed = [str(name) for name in entry["failed"]]
        if entry["key"] != key or entry["digest"] != _entry_digest(values, failed):
            raise ValueError("key or digest mismatch")
        return values, failed
    except (ValueError, KeyError, TypeError, AttributeError, UnicodeDecodeError) as problem:
        log.warning("corrupt cache entry %s (%s), deleting it and running again", path, problem)
        stats["corrupt"] += 1
        path.unlink(missing_ok=True)
        return None


def _write_cache(cache_dir, key, values, failed):
    path = _cache_path(cache_dir, key)
    path.parent.mkdir(parents=True, exist_ok=True)
    entry = {"key": key, "values": values, "failed": failed, "digest": _entry_digest(values, failed)}
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        json.dump(entry, stream, sort_keys=True)
    os.replace(temporary, path)


def _parse(text, log_text):
    values, failed = {}, []
    for name in dict.fromkeys(name.lower() for name in MEASURE.findall(text)):
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", log_text, re.I | re.M)
        if match:
            values[name] = float(match.group(1))
        else:
            failed.append(name)
    return values, failed


def run_error(log_text: str, status: int) -> str | None:
    lines = log_text.splitlines()
    tail = "\n".join(lines[-LOG_TAIL:])
    if not log_text.strip():
        return f"ngspice wrote an empty log (exit status {status})"
    for line in lines:
        if RUN_ERRORS.search(line) and not (MEASURE_FAILURE.search(line) and "no such vector" not in line):
            return f"ngspice error: {line.strip()}\n{tail}"
    if status != 0:
        return f"ngspice exit status {status}\n{tail}"
    return None


def _simulate(deck, key, folder, owner=None):
    global _running
    watch_owner(owner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(deck.spiceinit)
    (folder / "deck.sp").write_text(deck.text)
    log_path = folder / "ngspice.log"

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    with open(log_path, "w") as stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                       stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            return Result(deck.name, key, {}, [], False, "ngspice not found on PATH", log_path)
        _running = process
        status = process.wait()
        _running = None
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log_text = log_path.read_text(errors="replace")
    values, failed = _parse(deck.text, log_text)
    loading = LOADING.search(log_text)
    return Result(deck.name, key, values, failed, False, run_error(log_text, status), log_path,
                  cpu, wall, float(loading[1]) if loading else None)


def watch_owner(owner: int | None):
    """In a worker, ignore Ctrl-C, which the run handles for all of its processes, and start a
    thread that ends the worker and its ngspice once the run that started it has gone (killed by
    SIGKILL, which it cannot catch), so that no queued deck runs on. A pool of one worker runs its
    decks in the run's own process, which has nothing to watch."""
    global _watching
    if owner is None or owner == os.getpid():
        return
    if os.getppid() != owner:
        os._exit(1)
    if _watching:
        return
    _watching = True
    signal.signal(signal.SIGINT, signal.SIG_IGN)

    def watch():
        while os.getppid() == owner:
            time.sleep(OWNER_POLL)
        if _running is not None:
            _running.kill()
        os._exit(1)

    threading.Thread(target=watch, daemon=True).start()


def _record_failures(run_dir, ran, failures):
    path = run_dir / "failures.json"
    entries = json.loads(path.read_text()) if path.exists() else []
    entries = [entry for entry in entries if entry["key"] not in ran]
    entries += [{"name": result.name, "key": result.key, "error": result.error} for result in failures]
    if entries:
        path.write_text(json.dumps(entries, indent=2) + "\n")
    else:
        path.unlink(missing_ok=True)


def count(result: Result):
    """Add one run to the process's counts; its loading time counts only beside its own elapsed time"""
    stats["runs"] += 1
    stats["cpu"] += result.cpu
    stats["wall"] += result.wall
    if result.load is None:
        stats["unloaded"] += 1
    else:
        stats["load"] += result.load
        stats["loaded_wall"] += result.wall


def descendants() -> list[psutil.Process]:
    """Every living process below this one, with joblib's resource trackers left out: a tracker
    killed under the run is started again and prints a traceback for every folder it lost, and it
    ends with the run by itself"""
    found = []
    for child in psutil.Process().children(recursive=True):
        try:
            if child.status() != psutil.STATUS_ZOMBIE and not any("resource_tracker" in part
                                                                  for part in child.cmdline()):
                found.append(child)
        except psutil.Error:
            pass
    return found


def stop_runs(rounds: int = 20) -> int:
    """Kill the workers and every ngspice below this process. Each is stopped first, and the
    tree is read again until it holds nothing new, so that an ngspice started by a worker after
    the first look is not left to init. Returns the count still alive."""
    stopped = {}
    for _ in range(rounds):
        new = [child for child in descendants() if child.pid not in stopped]
        if not new:
            break
        for child in new:
            stopped[child.pid] = child
            try:
                child.send_signal(signal.SIGSTOP)
            except psutil.Error:
                pass
    for child in stopped.values():
        try:
            child.kill()
        except psutil.Error:
            pass
    gone, alive = psutil.wait_procs(list(stopped.values()), timeout=5)
    return len(alive)


def memory_workers(workers: int, largest: int, available: float) -> int:
    """Workers whose decks of the largest instance count fit in the available memory"""
    if largest <= 0 or available <= 0:
        raise ValueError(f"no memory figure for {largest} instances and {available} bytes")
    return max(1, min(workers, int(available // (largest * INSTANCE_BYTES))))


def _run_jobs(jobs, workers, progress, description):
    # Block the terminal's signals in this thread while joblib starts its workers, which keep the
    # mask through exec, so that Ctrl-C or a closed terminal reaches the run alone and the run
    # stops them. Another thread of the run, or the restored mask, still delivers them to the
    # run. The resource trackers are started first, because starting one unblocks SIGINT.
    terminal = {signal.SIGINT, signal.SIGHUP}
    mask = signal.pthread_sigmask(signal.SIG_BLOCK, terminal)
    try:
        if workers != 1:
            multiprocessing_tracker.ensure_running()
            loky_tracker.ensure_running()
            signal.pthread_sigmask(signal.SIG_BLOCK, terminal)
        outputs = Parallel(n_jobs=workers, backend="loky", return_as="generator_unordered")(jobs)
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, mask)
    with tqdm(total=len(jobs), disable=not progress, file=sys.stderr, desc=description) as bar:
        for result in outputs:
            count(result)
            bar.update()
            yield result


def run_decks(decks: list[Deck], cache_dir: Path, run_dir: Path, workers: int = 1,
              progress: bool = True, label: str = "ngspice") -> list[Result]:
    """Results in the order of the decks. A run that fails is run once more as it is; a failure
    then comes back as a result with its error, is recorded and is never cached. label names the
    stage in the line before the progress bar and on the bar."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    base = run_dir / FOLDER_DEPTH
    results = [None] * len(decks)
    pending = {}

    # take hits from the cache
    for index, deck in enumerate(decks):
        key = deck_key(deck.text, base, deck.spiceinit)
        entry = _read_cache(cache_dir, key)
        if entry is not None:
            stats["hits"] += 1
            results[index] = Result(deck.name, key, entry[0], entry[1], True, None, None)
        else:
            pending.setdefault(key, (deck, []))[1].append(index)

    hits = sum(result is not None for result in results)
    log.info("%s: %d decks, %d from the cache, %d to run", label, len(decks), hits, len(pending))

    # run each distinct missing deck once, and a failed one a second time
    def folder(deck, key, attempt):
        suffix = f"-retry{attempt}" if attempt else ""
        return run_dir / f"{re.sub(r'[^A-Za-z0-9_.-]', '_', deck.name)}-{key[:12]}{suffix}"

    todo = list(pending)
    for attempt in range(2):
        jobs = [delayed(_simulate)(pending[key][0], key, folder(pending[key][0], key, attempt), os.getpid())
                for key in todo]
        failed = []
        for result in _run_jobs(jobs, workers, progress, label if not attempt else f"{label}, failed runs again"):
            if result.error is None:
                _write_cache(cache_dir, result.key, result.values, result.failed)
            else:
                failed.append(result.key)
            for index in pending[result.key][1]:
                results[index] = replace(result, name=decks[index].name)
        if not failed:
            break
        if attempt == 0:
            stats["retried"] += len(failed)
            log.warning("%d ngspice run(s) failed, running them once more as they are", len(failed))
        todo = failed

    # record the runs that failed twice
    failures = [result for result in results if result.error is not None]
    _record_failures(run_dir, set(pending), failures)
    for result in failures:
        log.warning("ngspice run %s failed: %s", result.name, result.error.splitlines()[0])
    return results
