"""Job pool and cache tests"""

import json
import logging
import math
import os
import shutil
import subprocess
import threading
import time
from pathlib import Path

import pytest

from bisdat import decks, netlist, pool
from bisdat.kit import load_kit
from bisdat.pool import Deck, PoolError, Result, deck_key, run_decks

CASES = Path(__file__).parent / "cases" / "pool"

DELAY = ".meas tran delay TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1"


def rc_deck(models, measures=DELAY, body="X1 in out rc_stage"):
    return f"""* RC step through the pool
.include "{models / 'rc_stage.sp'}"
V1 in 0 PULSE(0 1 1n 1p 1p 10n 20n)
{body}
.tran 1p 6n 0 1p
{measures}
.end
"""


@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    shutil.copytree(CASES, folder)
    return folder


@pytest.fixture
def dirs(tmp_path):
    return tmp_path / "cache", tmp_path / "runs"


def run(text, dirs, name="rc"):
    return run_decks([Deck(name, text)], *dirs, progress=False)[0]


def cache_file(cache_dir, key):
    return cache_dir / key[:2] / f"{key}.json"


def test_hit_does_not_rerun(models, dirs):
    first = run(rc_deck(models), dirs)
    assert not first.cached and first.error is None and "delay" in first.values

    # Remove the run folder so any second ngspice run would show up
    shutil.rmtree(first.log.parent)
    runs = pool.stats["runs"]
    second = run(rc_deck(models), dirs)
    assert second.cached and second.values == first.values
    assert pool.stats["runs"] == runs
    assert not first.log.parent.exists()


def test_model_byte_change_misses(models, dirs):
    text = rc_deck(models)
    first = run(text, dirs)

    # Change one byte in the nested include, not the one the deck names
    values_file = models / "rc_values.sp"
    data = values_file.read_bytes()
    assert data[2:3] == b"R"
    values_file.write_bytes(data[:2] + b"r" + data[3:])

    runs = pool.stats["runs"]
    second = run(text, dirs)
    assert second.key != first.key
    assert not second.cached and pool.stats["runs"] == runs + 1


def test_failed_run_is_run_twice_and_returned_uncached(models, dirs):
    cache_dir, run_dir = dirs
    text = rc_deck(models, body="X1 in out no_such_cell")
    for attempt in range(2):
        runs = pool.stats["runs"]
        failure = run(text, dirs, name="broken")
        assert pool.stats["runs"] == runs + 2
        assert failure.error and "unknown subckt" in failure.error
        assert "unknown subckt" in failure.tail()
        recorded = json.loads((run_dir / "failures.json").read_text())
        assert [entry["name"] for entry in recorded] == ["broken"]
        assert recorded[0]["key"] == failure.key
        assert not cache_file(cache_dir, failure.key).exists()


def test_one_failed_deck_leaves_the_others_measured(models, dirs):
    good, bad = Deck("good", rc_deck(models)), Deck("bad", rc_deck(models, body="X1 in out no_such_cell"))
    results = run_decks([bad, good], *dirs, workers=2, progress=False)
    assert [result.name for result in results] == ["bad", "good"]
    assert results[0].error and results[1].error is None and "delay" in results[1].values


@pytest.mark.parametrize("damage", ["byte", "truncate"])
def test_corrupt_entry_is_rerun(models, dirs, damage, caplog):
    cache_dir, _ = dirs
    first = run(rc_deck(models), dirs)
    path = cache_file(cache_dir, first.key)
    data = path.read_bytes()

    # Damage the entry, either one digit of a value or half the file
    if damage == "byte":
        at = data.index(b'"delay": ') + len(b'"delay": ') + 2
        digit = b"1" if data[at:at + 1] != b"1" else b"2"
        path.write_bytes(data[:at] + digit + data[at + 1:])
    else:
        path.write_bytes(data[: len(data) // 2])

    corrupt = pool.stats["corrupt"]
    with caplog.at_level(logging.WARNING, logger="bisdat.pool"):
        second = run(rc_deck(models), dirs)
    assert pool.stats["corrupt"] == corrupt + 1
    assert "corrupt cache entry" in caplog.text
    assert not second.cached and second.values == first.values
    assert json.loads(path.read_text())["values"] == first.values


def test_failed_measure_is_remembered(models, dirs):
    cache_dir, _ = dirs
    text = rc_deck(models, DELAY + "\n.measure TRAN Never WHEN v(out)=2")
    first = run(text, dirs)
    assert first.error is None and not first.cached
    assert first.failed == ["never"] and "delay" in first.values
    assert cache_file(cache_dir, first.key).exists()

    # a warm rerun reads the failed measure from the cache instead of running the deck again
    runs = pool.stats["runs"]
    second = run(text, dirs)
    assert second.cached and second.failed == ["never"] and second.values == first.values
    assert pool.stats["runs"] == runs


def test_missing_model_file(models):
    (models / "rc_values.sp").unlink()
    with pytest.raises(FileNotFoundError, match="rc_values.sp"):
        deck_key(rc_deck(models))


def test_env_var_and_quotes(models, monkeypatch):
    monkeypatch.setenv("POOL_MODELS", str(models))
    text = rc_deck(Path("$POOL_MODELS"))
    first = deck_key(text)
    (models / "rc_values.sp").write_text(".param rval=2k cval=1p\n")
    assert deck_key(text) != first


def test_rc_delay_matches_hand_calculation(models, dirs):
    result = run_decks([Deck("rc", rc_deck(models))], *dirs, workers=2, progress=False)[0]
    expected = 1e3 * 1e-12 * math.log(2)
    assert result.values["delay"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("case, error", [("gmin_recovered", None), ("sources_in_parallel", "timestep too small")])
def test_singular_matrix_fails_a_run_only_when_not_recovered(case, error, dirs):
    kept = (CASES / f"{case}.log").read_text()
    assert "singular matrix" in kept
    status = 0 if error is None else 1
    found = pool.run_error(kept, status)
    assert (found is None) if error is None else (error in found.lower())

    # the same deck run afresh gives the same verdict
    result = run((CASES / f"{case}.sp").read_text(), dirs, name=case)
    assert (result.error is None) if error is None else (error in result.error.lower())
    if error is None:
        assert result.values["vb"] == pytest.approx(0.1, rel=1e-3)


def test_exit_status_of_a_killed_run_fails_it():
    found = pool.run_error("Circuit: * a deck\nDoing analysis at TEMP = 25\n", -9)
    assert found.startswith("ngspice exit status -9")


def nand2_deck(folder: Path, copies: int) -> str:
    kit = load_kit("sky130A")
    subckt = netlist.build_subckt(kit, "NAND2", "baseline")
    path = folder / f"{subckt.name}.sp"
    path.write_text(netlist.netlist_text(subckt))
    setting = decks.Setting(kit.model_lib, 25, 1.8, kit.header, kit.units)
    arc = decks.arcs(("A", "B"), {"Y": "!(A&B)"})[0]
    points = [("rise" if index % 2 else "fall", 0.05 + 0.01 * index, 0.002) for index in range(copies)]
    return decks.arc_deck("threads", setting, subckt, path, arc, points, 0.05, 3.0, 0.002).text


def most_threads(command, cwd) -> int:
    """Run ngspice and return the largest thread count seen in /proc while it runs"""
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    most = 0
    while process.poll() is None:
        try:
            most = max(most, len(os.listdir(f"/proc/{process.pid}/task")))
        except FileNotFoundError:
            break
        time.sleep(0.02)
    assert process.wait() == 0
    return most


def test_a_run_folder_runs_ngspice_on_one_thread(tmp_path, dirs):
    text = nand2_deck(tmp_path, 40)

    # without the run folder's .spiceinit this build starts a second thread
    bare = tmp_path / "bare"
    bare.mkdir()
    (bare / "deck.sp").write_text(text)
    threads = most_threads(["ngspice", "-b", "deck.sp"], bare)
    print(f"ngspice without .spiceinit: {threads} threads")
    assert threads == 2

    # the pool's run folder holds it to one
    watched, stop = [], threading.Event()

    def watch():
        while not stop.is_set():
            for pid in filter(str.isdigit, os.listdir("/proc")):
                try:
                    if Path(f"/proc/{pid}/comm").read_text().strip() == "ngspice" and \
                            str(dirs[1]) in os.readlink(f"/proc/{pid}/cwd"):
                        watched.append(len(os.listdir(f"/proc/{pid}/task")))
                except OSError:
                    pass
            time.sleep(0.02)

    watcher = threading.Thread(target=watch)
    watcher.start()
    try:
        result = run(text, dirs, name="threads")
    finally:
        stop.set()
        watcher.join()
    assert result.error is None and not result.cached
    assert (result.log.parent / ".spiceinit").read_text() == pool.SPICEINIT
    print(f"ngspice in a run folder: {len(watched)} samples, at most {max(watched, default=0)} threads")
    assert watched and max(watched) == 1


def test_init_file_and_version_text_are_in_the_key(models, monkeypatch):
    text = rc_deck(models)
    first = deck_key(text)
    monkeypatch.setattr(pool, "SPICEINIT", pool.SPICEINIT + "set ngbehavior=hsa\n")
    second = deck_key(text)
    assert second != first

    # a build that prints the same first line but differs further down is another ngspice
    monkeypatch.setattr(pool, "_version", pool.ngspice_version() + "Compiled with another option\n")
    assert deck_key(text) != second


def relative_deck(build: Path, values: str) -> str:
    """An RC deck that names its netlist the way bisdat's decks name a build file"""
    (build / "netlists").mkdir(parents=True)
    (build / "netlists" / "rc_stage.sp").write_text(f".subckt rc_stage in out\nR1 in out {values}\n.ends\n")
    return rc_deck(Path("../../netlists"))


def test_a_copied_build_keeps_its_keys_and_follows_the_netlist(tmp_path):
    original, copy = tmp_path / "one" / "build", tmp_path / "two" / "build"
    text = relative_deck(original, "1k\nC1 out 0 1p")
    assert relative_deck(copy, "1k\nC1 out 0 1p") == text
    folder = lambda build: build / "runs" / pool.FOLDER_DEPTH
    assert deck_key(text, folder(original)) == deck_key(text, folder(copy))

    # a changed netlist behind the same deck text changes the key
    (copy / "netlists" / "rc_stage.sp").write_text(".subckt rc_stage in out\nR1 in out 2k\nC1 out 0 1p\n.ends\n")
    assert deck_key(text, folder(original)) != deck_key(text, folder(copy))

    # the run folder finds the netlist by that relative path
    [result] = run_decks([Deck("relative", text)], copy / "cache", copy / "runs", progress=False)
    assert result.error is None
    assert result.values["delay"] == pytest.approx(2e3 * 1e-12 * math.log(2), rel=0.01)


def test_a_cache_entry_that_is_a_folder_is_an_error(models, dirs):
    cache_dir, _ = dirs
    text = rc_deck(models)
    cache_file(cache_dir, deck_key(text)).mkdir(parents=True)
    with pytest.raises(PoolError, match="is a folder"):
        run(text, dirs)


def test_missing_ngspice_is_one_error(monkeypatch, tmp_path):
    monkeypatch.setattr(pool, "_version", None)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PoolError, match="ngspice not found on PATH"):
        pool.ngspice_version()


def models_only_deck(kit) -> str:
    return f"""* model load alone
.lib "{kit.model_lib}" tt
v1 a 0 1
r1 a 0 1k
.tran 1n 2n
.meas tran va find v(a) at=1n
.end
"""


def test_cpu_elapsed_and_netlist_loading_time_of_a_run(dirs):
    # a deck that only loads the models spends nearly all of its elapsed time loading them, and
    # ngspice's loading time is by the wall clock, so it is compared with the elapsed time
    kit = load_kit("sky130A")
    before = dict(pool.stats)
    result = run(models_only_deck(kit), dirs, name="load")
    print(f"cpu {result.cpu:.2f} s, elapsed {result.wall:.2f} s, netlist loading {result.load:.2f} s")
    assert result.error is None and result.values["va"] == pytest.approx(1.0)
    assert result.load > 1.0 and 0.85 <= result.load / result.wall <= 1.0
    assert 0.5 * result.wall < result.cpu <= 1.05 * result.wall
    assert pool.stats["cpu"] - before["cpu"] == pytest.approx(result.cpu)
    assert pool.stats["load"] - before["load"] == pytest.approx(result.load)
    assert pool.stats["loaded_wall"] - before["loaded_wall"] == pytest.approx(result.wall)

    # a cached result was not run and adds nothing
    again = run(models_only_deck(kit), dirs, name="load")
    assert again.cached and again.cpu == 0.0 and again.wall == 0.0 and again.load is None
    assert pool.stats["cpu"] - before["cpu"] == pytest.approx(result.cpu)


def test_a_log_without_the_loading_time_counts_the_run_as_unloaded(models, dirs, monkeypatch):
    monkeypatch.setattr(pool, "SPICEINIT", "* bisdat run folder\nset num_threads=1\n")
    unloaded, load = pool.stats["unloaded"], pool.stats["load"]
    result = run(rc_deck(models), dirs)
    assert result.error is None and result.load is None and result.cpu > 0
    assert pool.stats["unloaded"] == unloaded + 1 and pool.stats["load"] == load


def test_loading_time_counts_only_beside_the_cpu_time_of_its_own_run(monkeypatch):
    monkeypatch.setattr(pool, "stats", dict.fromkeys(pool.stats, 0))
    pool.count(Result("a", "k", {}, [], False, None, None, 9.0, 10.0, 4.0))
    pool.count(Result("b", "k", {}, [], False, "exit status -9", None, 9.5, 12.0, None))
    assert (pool.stats["cpu"], pool.stats["wall"], pool.stats["load"], pool.stats["loaded_wall"],
            pool.stats["unloaded"]) == (18.5, 22.0, 4.0, 10.0, 1)
