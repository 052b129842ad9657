"""Simulation pool and cache"""

import hashlib
import json
import logging
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from joblib import Parallel, delayed
from tqdm import tqdm

log = logging.getLogger(__name__)

stats = {"hits": 0, "runs": 0, "corrupt": 0}

MEASURE = re.compile(r"^\s*\.meas(?:ure)?\s+(?:tran|dc|ac)\s+(\S+)", re.I | re.M)
REFERENCE = re.compile(
    r"""^[ \t]*\.(?:inc(?:lude)?|lib)[ \t]+("[^"]+"|'[^']+'|[^\s"']+)([ \t]+[^\s;$]\S*)?""", re.I | re.M
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_ERRORS = re.compile(
    r"^\s*error\b|timestep too small|singular matrix|no such vector|unknown subckt"
    r"|could not find|error on line|simulation interrupted|analysis not run",
    re.I,
)
MEASURE_FAILURE = re.compile(r"^\s*(?:error: measure\s|\.meas.*failed!\s*$)", re.I)
LOG_TAIL = 30


class SimulationError(RuntimeError):
    def __init__(self, failures):
        self.failures = failures
        lines = [f"{len(failures)} ngspice run(s) failed:"]
        lines += [f"  {result.name}: {result.error.splitlines()[0]}" for result in failures]
        super().__init__("\n".join(lines))


@dataclass
class Deck:
    name: str
    text: str


@dataclass
class Result:
    name: str
    key: str
    values: dict[str, float]
    failed: list[str]
    cached: bool
    error: str | None
    log: Path | None


_version = None
_files = {}


def ngspice_version():
    global _version
    if _version is None:
        # Fall back to a marker no cache entry can carry, so the run itself reports the missing binary
        try:
            output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
        except FileNotFoundError:
            output = ""
        lines = [line.strip(" *") for line in output.splitlines() if "ngspice-" in line]
        _version = lines[0] if lines else "ngspice not found"
    return _version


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


def deck_key(text: str) -> str:
    digest = hashlib.sha256()
    digest.update(text.encode())
    digest.update(b"\0" + ngspice_version().encode())

    # Walk every model file the deck reaches
    pending = [(path, "deck") for path in _references(text, Path.cwd())]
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


def _values_digest(values):
    return hashlib.sha256(json.dumps(values, sort_keys=True).encode()).hexdigest()


def _cache_path(cache_dir, key):
    return Path(cache_dir) / key[:2] / f"{key}.json"


def _read_cache(cache_dir, key):
    path = _cache_path(cache_dir, key)
    if not path.exists():
        return None
    try:
        entry = json.loads(path.read_text())
        values = {name: float(value) for name, value in entry["values"].items()}
        if entry["key"] != key or entry["digest"] != _values_digest(values):
            raise ValueError("key or digest mismatch")
        return values
    except (ValueError, KeyError, TypeError, AttributeError, UnicodeDecodeError) as problem:
        log.warning("corrupt cache entry %s (%s), deleting it and running again", path, problem)
        stats["corrupt"] += 1
        path.unlink(missing_ok=True)
        return None


def _write_cache(cache_dir, key, values):
    path = _cache_path(cache_dir, key)
    path.parent.mkdir(parents=True, exist_ok=True)
    entry = {"key": key, "values": values, "digest": _values_digest(values)}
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


def _run_error(log_text, status):
    lines = log_text.splitlines()
    tail = "\n".join(lines[-LOG_TAIL:])
    if not log_text.strip():
        return "ngspice wrote an empty log"
    for line in lines:
        if RUN_ERRORS.search(line) and not (MEASURE_FAILURE.search(line) and "no such vector" not in line):
            return f"ngspice error: {line.strip()}\n{tail}"
    if status != 0:
        return f"ngspice exit status {status}\n{tail}"
    return None


def _simulate(deck, key, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.text)
    log_path = folder / "ngspice.log"

    # Run one thread per ngspice so the pool sets the parallelism
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as stream:
        try:
            status = subprocess.run(
                ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                stdout=stream, stderr=subprocess.STDOUT,
            ).returncode
        except FileNotFoundError:
            return Result(deck.name, key, {}, [], False, "ngspice not found on PATH", log_path)

    log_text = log_path.read_text(errors="replace")
    values, failed = _parse(deck.text, log_text)
    return Result(deck.name, key, values, failed, False, _run_error(log_text, status), log_path)


def _record_failures(run_dir, ran, failures):
    path = run_dir / "failures.json"
    entries = json.loads(path.read_text()) if path.exists() else []
    entries = [entry for entry in entries if entry["key"] not in ran]
    entries += [{"name": result.name, "key": result.key, "error": result.error} for result in failures]
    if entries:
        path.write_text(json.dumps(entries, indent=2) + "\n")
    else:
        path.unlink(missing_ok=True)


def run_decks(decks: list[Deck], cache_dir: Path, run_dir: Path, workers: int = 1,
              progress: bool = True) -> list[Result]:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    results = [None] * len(decks)
    pending = {}

    # Take hits from the cache
    for index, deck in enumerate(decks):
        key = deck_key(deck.text)
        values = _read_cache(cache_dir, key)
        if values is not None:
            stats["hits"] += 1
            results[index] = Result(deck.name, key, values, [], True, None, None)
        else:
            pending.setdefault(key, (deck, []))[1].append(index)

    # Run each distinct missing deck once
    jobs = []
    for key, (deck, _) in pending.items():
        folder = run_dir / f"{re.sub(r'[^A-Za-z0-9_.-]', '_', deck.name)}-{key[:12]}"
        jobs.append(delayed(_simulate)(deck, key, folder))
    outputs = Parallel(n_jobs=workers, backend="loky", return_as="generator_unordered")(jobs)
    with tqdm(total=len(jobs), disable=not progress, file=sys.stderr, desc="ngspice") as bar:
        for result in outputs:
            stats["runs"] += 1
            if result.error is None and not result.failed:
                _write_cache(cache_dir, result.key, result.values)
            for index in pending[result.key][1]:
                results[index] = replace(result, name=decks[index].name)
            bar.update()

    # Report failed runs once every job is done
    failures = [result for result in results if result.error is not None]
    _record_failures(run_dir, set(pending), failures)
    if failures:
        raise SimulationError(failures)
    return results
