"""Stopping a run, and two runs on one build folder"""

import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

BISDAT = [sys.executable, "-m", "bisdat.cli", "run"]

# Polls of 50 ms while a run starts, or while its processes end
POLLS = 1200


@pytest.fixture
def slow(tmp_path):
    """Two cells at two supplies: the fanout-of-four chain at 0.60 V needs several tries, so
    ngspice runs for most of the first minute"""
    path = tmp_path / "slow.toml"
    path.write_text('cells = ["INV", "NAND2"]\nvariants = ["baseline"]\nsupplies = [1.8, 0.6]\n')
    return path


class Run:
    """A real run in a session of its own, so that a signal to its group reaches only the run, with
    its stderr read as it comes"""

    def __init__(self, config, build):
        self.build = build
        self.process = subprocess.Popen(BISDAT + [str(config), "--build", str(build), "--workers", "2", "--quiet"],
                                        stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True,
                                        start_new_session=True)
        self.pid = self.process.pid
        self.lines = []
        self.reader = threading.Thread(target=lambda: self.lines.extend(self.process.stderr), daemon=True)
        self.reader.start()

    def wait_for(self, words: str = "", ngspice: bool = True, cached: bool = False):
        """Wait until a stderr line holds words, an ngspice of the run is running and, when asked,
        a result is cached"""
        for _ in range(POLLS):
            assert self.process.poll() is None, f"the run ended early: {''.join(self.lines)[-800:]}"
            if (any(words in line for line in self.lines) and (not ngspice or "ngspice" in in_session(self.pid))
                    and (not cached or any((self.build / "cache").glob("*/*.json")))):
                return
            time.sleep(0.05)
        raise AssertionError(f"the run did not reach {words!r} within {POLLS} polls")

    def end(self) -> tuple[int, str]:
        status = self.process.wait(timeout=120)
        self.reader.join(timeout=120)
        return status, "".join(self.lines)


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


def assert_stopped(run, status, words):
    code, err = run.end()
    lines = err.strip().splitlines()
    print(f"exit status {code}, last line: {lines[-1]}")
    assert code == status
    assert lines[-1].startswith(f"bisdat: {words}; run it again to resume")
    assert "Traceback" not in err and "Error" not in err and "Warning" not in err, err
    assert sum(line.startswith(("bisdat: interrupted", "bisdat: stopped")) for line in lines) == 1

    # the run's processes are gone once it has ended, but for a tracker that ends by itself
    for _ in range(POLLS // 10):
        left = in_session(run.pid)
        if not left:
            break
        time.sleep(0.05)
    print(f"left in the session: {left}")
    assert not left


def test_ctrl_c_and_sigterm_end_the_run_and_every_ngspice(slow, tmp_path):
    build = tmp_path / "build"

    # interrupt the whole process group, as a terminal's Ctrl-C does
    run = Run(slow, build)
    run.wait_for(cached=True)
    os.killpg(run.pid, signal.SIGINT)
    assert_stopped(run, 130, "interrupted")
    assert not list(build.glob(".emptied-*"))

    # the rerun takes the results of the first from the cache, and SIGTERM to the run alone ends it
    run = Run(slow, build)
    run.wait_for("from the cache")
    first = next(line.strip() for line in run.lines if "from the cache" in line)
    print(first)
    assert first.startswith("bisdat.pool: fanout-of-four try 1 at 1.80, 0.60 V: 2 decks, ")
    assert int(first.split(", ")[-2].split()[0]) > 0
    os.kill(run.pid, signal.SIGTERM)
    assert_stopped(run, 143, "stopped by SIGTERM")


@pytest.mark.parametrize("delay", [0.0, 0.1, 0.3, 1.0])
def test_ctrl_c_while_the_workers_start(slow, tmp_path, delay):
    run = Run(slow, tmp_path / "build")
    run.wait_for("fanout-of-four try 1", ngspice=False)
    time.sleep(delay)
    os.killpg(run.pid, signal.SIGINT)
    assert_stopped(run, 130, "interrupted")


@pytest.mark.parametrize("signals, status, words", [
    # Ctrl-C twice in quick succession
    ([(True, signal.SIGINT, 0.0), (True, signal.SIGINT, 0.01)], 130, "interrupted"),
    # a second signal while the run cleans up
    ([(False, signal.SIGTERM, 0.0), (False, signal.SIGHUP, 0.05)], 143, "stopped by SIGTERM"),
    # a terminal that closes sends SIGHUP to its whole process group
    ([(True, signal.SIGHUP, 0.0)], 129, "stopped by SIGHUP"),
], ids=["ctrl-c-twice", "sigterm-then-sighup", "closed-terminal"])
def test_signals_while_ngspice_runs(slow, tmp_path, signals, status, words):
    run = Run(slow, tmp_path / "build")
    run.wait_for()
    for group, number, wait in signals:
        time.sleep(wait)
        (os.killpg if group else os.kill)(run.pid, number)
    assert_stopped(run, status, words)


def test_sigkill_leaves_no_ngspice_running(slow, tmp_path):
    build = tmp_path / "build"
    run = Run(slow, build)
    run.wait_for("arcs pass 0")
    os.kill(run.pid, signal.SIGKILL)
    killed = time.time()
    run.end()

    # each worker sees that its run has gone within its next look, kills its ngspice and ends
    for polls in range(POLLS):
        left = in_session(run.pid)
        if not left:
            break
        time.sleep(0.05)
    later = [path.name for path in (build / "runs").iterdir() if path.stat().st_ctime > killed + 0.05]
    print(f"after SIGKILL: {polls} polls of 50 ms until the session was empty, left: {left}, "
          f"run folders made later: {later}")
    assert not left and not later


def test_two_runs_started_together_on_one_build(slow, tmp_path):
    build = tmp_path / "build"
    runs = [Run(slow, build), Run(slow, build)]

    # one of them is refused at once, naming the other
    for _ in range(POLLS):
        ended = [run for run in runs if run.process.poll() is not None]
        if ended:
            break
        time.sleep(0.05)
    assert len(ended) == 1, "neither run was refused"
    refused, first = ended[0], next(run for run in runs if run is not ended[0])
    status, err = refused.end()
    print(f"refused: {err.strip()}")
    assert status == 2
    assert err.strip() == (f"bisdat: build folder {build} is in use by another bisdat run "
                           f"(process {first.pid}); wait for it to end or give another --build")

    # the first goes on undisturbed, and a run started later is refused too
    first.wait_for(cached=True)
    later = Run(slow, build)
    status, err = later.end()
    assert status == 2 and f"(process {first.pid})" in err
    assert first.process.poll() is None and (build / "netlists").is_dir() and (build / "models").is_dir()
    os.kill(first.pid, signal.SIGTERM)
    assert_stopped(first, 143, "stopped by SIGTERM")
