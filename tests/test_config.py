"""Configuration checks"""

import pytest

from bisdat import config
from bisdat.config import ConfigError, check


def test_packaged_default_loads():
    loaded = config.load()
    assert loaded.cells == ["INV", "NAND2", "NOR2"]
    assert loaded.variants == ["baseline", "svt"]
    assert loaded.supplies == list(config.SUPPLY_GRID)


def test_ci_sample_loads(project_root):
    loaded = config.load(project_root / "configs" / "ci.toml")
    assert loaded.supplies == [1.8, 0.6] and loaded.temperature == 25
    assert (loaded.samples, loaded.seed) == (50, 1)
    assert (config.load().samples, config.load().seed) == (200, 1)


@pytest.mark.parametrize("data, words", [
    ({"temperature": -40.1}, "temperature"),
    ({"temperature": 125.1}, "temperature"),
    ({"supplies": [1.8001]}, "outside (0, 1.8]"),
    ({"supplies": [0.0]}, "outside (0, 1.8]"),
    ({"supplies": [-0.6]}, "outside (0, 1.8]"),
    ({"supplies": [1.805]}, "outside (0, 1.8]"),
    ({"supplies": [0.6000001]}, "not on the 5 mV grid"),
    ({"supplies": [0.4555]}, "not on the 5 mV grid"),
    ({"supplies": [0.454]}, "not on the 5 mV grid"),
    ({"supplies": [0.456]}, "not on the 5 mV grid"),
    ({"supplies": [0.004]}, "not on the 5 mV grid"),
    ({"supplies": [4e-10]}, "not on the 5 mV grid"),
    ({"samples": 49}, "samples"),
    ({"samples": 1001}, "samples"),
    ({"throughput": 9.9e3}, "throughput"),
    ({"throughput": 1.01e7}, "throughput"),
    ({"length_factor": 0.99}, "length_factor"),
    ({"length_factor": 8.01}, "length_factor"),
    ({"seed": 1.5}, "integer"),
    ({"seed": -1}, "seed"),
    ({"seed": 2**31}, "seed"),
    ({"samples": 50.0}, "integer"),
    ({"samples": True}, "number"),
    ({"cells": ["XOR2"]}, "known cells are INV"),
    ({"variants": ["hvt"]}, "known variants"),
    ({"supplies": ["low"]}, "not a number"),
    ({"temperature": "hot"}, "number"),
    ({"corner": "tt"}, "unknown keys"),
])
def test_outside_its_range_fails(data, words):
    with pytest.raises(ConfigError, match=words.replace("(", r"\(").replace(")", r"\)").replace("[", r"\[").replace("]", r"\]")):
        check(data)


@pytest.mark.parametrize("data", [
    {"temperature": -40}, {"temperature": 125}, {"supplies": [1.8]}, {"supplies": [0.6, 1.8]},
    {"supplies": [0.005]}, {"supplies": [0.455]}, {"supplies": [0.3]},
    {"samples": 50}, {"samples": 1000}, {"seed": 0}, {"seed": 2**31 - 1},
])
def test_limits_themselves_pass(data):
    check(data)


def test_supplies_are_kept_in_millivolts_from_the_highest():
    assert check({"supplies": [0.455, 1.8, 0.6000000001, 0.3]}).supplies == [1.8, 0.6, 0.455, 0.3]


@pytest.mark.parametrize("data, row", [
    ({"cells": ["AOI21"]}, "unbuilt:cell:AOI21"),
    ({"cells": ["INV", "FA"]}, "unbuilt:cell:FA"),
    ({"variants": ["long"]}, "unbuilt:variant:long"),
    ({"throughput": 1e5}, "unbuilt:rule:throughput"),
    ({"length_factor": 2.0}, "unbuilt:variant:long"),
])
def test_unbuilt_part_names_its_pending_row(data, row, project_root):
    with pytest.raises(ConfigError, match=row):
        check(data)
    rows = [line.split()[0] for line in (project_root / "signoff" / "pending").read_text().splitlines() if line.strip()]
    assert row in rows


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("cells = [INV\n")
    with pytest.raises(ConfigError):
        config.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ConfigError, match="not found"):
        config.load(tmp_path / "none.toml")


# a configuration line with a bad value, and the error it must give
BAD_VALUES = [
    ("workers = 257", "workers = 257 is outside 0 to 256"),
    ("workers = -1", "workers = -1 is outside 0 to 256"),
    ("workers = 2.5", "workers must be an integer from 0 to 256, got 2.5"),
    ("workers = true", "workers must be an integer from 0 to 256, got True"),
    ("cells = []", "cells must be a non-empty list"),
    ("variants = []", "variants must be a non-empty list"),
    ("supplies = []", "supplies must be a non-empty list of volts"),
    ('kit = "../pdk/sky130A"', "kit must be a kit name under $PDK_ROOT, not a path: '../pdk/sky130A'"),
    ('kit = "/opt/pdk/sky130A"', "kit must be a kit name under $PDK_ROOT, not a path: '/opt/pdk/sky130A'"),
    ('kit = ".."', "kit must be a kit name under $PDK_ROOT, not a path: '..'"),
    ('kit = ""', "kit must be named: give the name of a kit under $PDK_ROOT, such as sky130A"),
    ('kit = " "', "kit must be named: give the name of a kit under $PDK_ROOT, such as sky130A"),
    ("kit = 130", "kit must be a kit name under $PDK_ROOT, got 130"),
]


@pytest.mark.parametrize("text, words", BAD_VALUES)
def test_file_with_a_bad_value_fails(tmp_path, text, words):
    path = tmp_path / "bad.toml"
    path.write_text(text + "\n")
    with pytest.raises(ConfigError) as caught:
        config.load(path)
    print(f"{text}: {caught.value}")
    assert words in str(caught.value)


@pytest.mark.parametrize("workers", [257, -1, 2.5, 256.0, True, False, "4", None])
def test_workers_other_than_an_integer_from_0_to_256_fail(workers):
    with pytest.raises(ConfigError) as caught:
        config.check_workers(workers)
    print(f"workers {workers!r}: {caught.value}")


@pytest.mark.parametrize("workers", [0, 1, 256])
def test_workers_from_0_to_256_pass(tmp_path, workers):
    path = tmp_path / "workers.toml"
    path.write_text(f"workers = {workers}\n")
    loaded = config.load(path)
    print(f"workers = {workers} loads as {loaded.workers!r}")
    assert loaded.workers == workers and type(loaded.workers) is int


def test_configuration_that_is_a_folder_fails(tmp_path):
    with pytest.raises(ConfigError) as caught:
        config.load(tmp_path)
    print(caught.value)
    assert str(caught.value) == f"configuration {tmp_path} is a folder, not a TOML file"


def test_kit_name_passes():
    assert config.check_kit("sky130A") == "sky130A"
