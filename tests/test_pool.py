"""Job pool and cache tests"""

import json
import logging
import math
import shutil
from pathlib import Path

import pytest

from bisdat import pool
from bisdat.pool import Deck, SimulationError, deck_key, run_decks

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


def test_failed_run_raises_and_is_not_cached(models, dirs):
    cache_dir, run_dir = dirs
    text = rc_deck(models, body="X1 in out no_such_cell")
    for attempt in range(2):
        runs = pool.stats["runs"]
        with pytest.raises(SimulationError) as caught:
            run(text, dirs, name="broken")
        assert pool.stats["runs"] == runs + 1
        [failure] = caught.value.failures
        assert failure.error and "unknown subckt" in failure.error
        recorded = json.loads((run_dir / "failures.json").read_text())
        assert [entry["name"] for entry in recorded] == ["broken"]
        assert recorded[0]["key"] == failure.key
        assert not cache_file(cache_dir, failure.key).exists()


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


def test_failed_measure_is_reported(models, dirs):
    cache_dir, _ = dirs
    text = rc_deck(models, DELAY + "\n.measure TRAN Never WHEN v(out)=2")
    for attempt in range(2):
        result = run(text, dirs)
        assert result.error is None and not result.cached
        assert result.failed == ["never"]
        assert "never" not in result.values and "delay" in result.values
        assert not cache_file(cache_dir, result.key).exists()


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
