"""Stopping a run, and two runs on one build folder"""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from bisdat import pool

BISDAT = [sys.executable, "-m", "bisdat.cli", "run"]

# Polls of 50 ms while a run starts its first ngspice
POLLS = 1200


@pytest.fixture
def slow(tmp_path):
    """Two cells at two supplies: the fanout-of-four chain at 0.60 V needs several tries, so
    ngspice runs for most of the first minute"""
    path = tmp_path / "slow.toml"
    path.write_text('cells = ["INV", "NAND2"]\nvariants = ["baseline"]\nsupplies = [1.8, 0.6]\n')
    return path


def start(config, build, *options):
    # a session of its own, so that a signal to its group reaches only the run
    return subprocess.Popen(BISDAT + [str(config), "--build", str(build), "--workers", "2", *options],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)


def ngspice_below(pid: int) -> list[int]:
    found = []
    for child in pool.descendants(pid):
        try:
            if Path(f"/proc/{child}/comm").read_text().strip() == "ngspice":
                found.append(child)
        except OSError:
            pass
    return found


def running(pid: int) -> bool:
    """Alive and not a zombie"""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rpartition(")")[2].split()[0] != "Z"
    except OSError:
        return False


def in_session(session: int) -> list[str]:
    """Commands of the living processes of a session, which every process of a run started with
    start_new_session stays in, whoever its parent becomes"""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            fields = (entry / "stat").read_text().rpartition(")")[2].split()
            if entry.name.isdigit() and fields[0] != "Z" and int(fields[3]) == session:
                found.append((entry / "comm").read_text().strip())
        except OSError:
            pass
    return found


def wait_for(run, build: Path, cached: bool) -> list[int]:
    """The ngspice processes of a run once one is running, and a result is cached when asked"""
    for _ in range(POLLS):
        assert run.poll() is None, f"the run ended early: {run.communicate()[1][-800:]}"
        seen = ngspice_below(run.pid)
        if seen and (not cached or any((build / "cache").glob("*/*.json"))):
            return seen
        time.sleep(0.05)
    raise AssertionError(f"no ngspice started within {POLLS} polls")


def assert_stopped(run, seen, status, words):
    _, err = run.communicate(timeout=120)
    lines = err.strip().splitlines()
    print(f"exit status {run.returncode}, last line: {lines[-1]}")
    assert run.returncode == status
    assert lines[-1].startswith(f"bisdat: {words}; run it again to resume")
    assert "Traceback" not in err and "Error" not in err, err
    left = [pid for pid in seen if running(pid)]
    print(f"ngspice seen before the signal: {seen}, still running: {left}")
    assert not left and not in_session(run.pid)


def test_ctrl_c_and_sigterm_end_the_run_and_every_ngspice(slow, tmp_path):
    build = tmp_path / "build"

    # interrupt the whole process group, as a terminal's Ctrl-C does
    run = start(slow, build, "--quiet")
    seen = wait_for(run, build, cached=True)
    os.killpg(run.pid, signal.SIGINT)
    assert_stopped(run, seen, 130, "interrupted")
    assert not list(build.glob(".emptied-*"))

    # the rerun takes the results of the first from the cache, and SIGTERM to the run alone ends it
    run = start(slow, build, "--quiet")
    first = ""
    for line in run.stderr:
        if "from the cache" in line:
            first = line.strip()
            break
    print(first)
    assert first.startswith("bisdat.pool: fanout-of-four try 1 at 1.80, 0.60 V: 2 decks, ")
    assert int(first.split(", ")[-2].split()[0]) > 0
    seen = wait_for(run, build, cached=False)
    os.kill(run.pid, signal.SIGTERM)
    assert_stopped(run, seen, 143, "stopped by SIGTERM")


def test_two_runs_started_together_on_one_build(slow, tmp_path):
    build = tmp_path / "build"
    runs = [start(slow, build, "--quiet"), start(slow, build, "--quiet")]

    # one of them is refused at once, naming the other
    for _ in range(POLLS):
        ended = [run for run in runs if run.poll() is not None]
        if ended:
            break
        time.sleep(0.05)
    assert len(ended) == 1, "neither run was refused"
    refused, first = ended[0], next(run for run in runs if run is not ended[0])
    _, err = refused.communicate()
    print(f"refused: {err.strip()}")
    assert refused.returncode == 2
    assert err.strip().splitlines()[-1] == (f"bisdat: build folder {build} is in use by another bisdat run "
                                            f"(process {first.pid}); wait for it to end or give another --build")

    # the first goes on undisturbed, and a run started later is refused too
    seen = wait_for(first, build, cached=True)
    later = start(slow, build, "--quiet")
    _, err = later.communicate(timeout=120)
    assert later.returncode == 2 and f"(process {first.pid})" in err
    assert first.poll() is None and (build / "netlists").is_dir() and (build / "models").is_dir()
    os.kill(first.pid, signal.SIGTERM)
    assert_stopped(first, seen, 143, "stopped by SIGTERM")


def test_sigkill_leaves_no_ngspice_running(slow, tmp_path):
    build = tmp_path / "build"
    run = start(slow, build, "--quiet")
    wait_for(run, build, cached=False)
    os.kill(run.pid, signal.SIGKILL)
    run.wait(timeout=120)

    # each worker sees that its run has gone within its next look, kills its ngspice and ends
    for polls in range(POLLS):
        left = in_session(run.pid)
        if not left:
            break
        time.sleep(0.05)
    print(f"after SIGKILL: {polls} polls of 50 ms until the session was empty, left: {left}")
    run.stdout.close()
    run.stderr.close()
    assert not left
