"""Process kit reader checks"""

import dataclasses
import json
import os
import re
import shutil
from pathlib import Path

import pytest

import bisdat.kit as kit_module
from bisdat.kit import (KitError, load_kit, read_header, read_lef_size, read_subckt, read_table_index,
                        spice_number)
from bisdat.units import Units

CASES = Path(__file__).resolve().parent / "cases" / "kit"
SMALL = CASES / "small.lib"
NAND2 = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


@pytest.fixture
def cache_home(tmp_path, monkeypatch):
    """Keep Liberty written by a test out of the user's cache"""
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "cache"))
    return tmp_path / "cache" / "bisdat"


def forget_liberty():
    for reader in (kit_module._liberty_summary, kit_module._read_header, kit_module._read_table_index):
        reader.cache_clear()


def count_parses(monkeypatch) -> list:
    parses = []
    parse = kit_module._parse_liberty

    def counted(path):
        parses.append(path)
        return parse(path)

    monkeypatch.setattr(kit_module, "_parse_liberty", counted)
    return parses


def small_copy(tmp_path, old=None, new=None) -> Path:
    text = SMALL.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def header_text(kit) -> str:
    lines = []
    with open(kit.lib_path) as handle:
        for line in handle:
            if re.match(r"^\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines)


def test_real_header(kit):
    header = kit.header
    print(f"header of {header.library_name}: {header.nom_voltage} V, {header.time_unit}")
    assert header.nom_voltage == 1.8
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.driver_waveform_name == "ramp"
    assert header.slew_derate_from_library == 1.0
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"output_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80.0


def test_missing_kit_names_kit_and_path():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set to run the kit tests"
    with pytest.raises(KitError) as caught:
        load_kit("nokit")
    message = str(caught.value)
    print(f"nokit refused: {message}")
    assert "nokit" in message
    assert str(Path(root) / "nokit") in message


def test_missing_kit_file_is_named(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd__tt_025C_1v80\.lib"):
        load_kit("sky130A", pdk_root=tmp_path)


@pytest.mark.parametrize("attribute", [
    "nom_voltage", "slew_derate_from_library", "slew_upper_threshold_pct_fall",
    "time_unit", "capacitive_load_unit", "driver_waveform_name",
])
def test_header_missing_attribute(kit, tmp_path, cache_home, attribute):
    # drop one attribute from a copy of the header
    pattern = rf"^\s*{attribute}\s*[:(].*$"
    text, count = re.subn(pattern, "", header_text(kit), flags=re.MULTILINE)
    assert count == 1, f"expected one {attribute} line in the kit header, found {count}"
    trimmed = tmp_path / "trimmed.lib"
    trimmed.write_text(text + '    cell ("stub") {\n    }\n}\n')

    print(f"header without {attribute}")
    with pytest.raises(KitError) as caught:
        read_header(trimmed)
    assert attribute in str(caught.value)
    assert str(trimmed.name) in str(caught.value)


def test_small_liberty_reads(cache_home):
    header = read_header(SMALL)
    slews, loads = read_table_index(SMALL, "small_inv")
    print(f"{header.library_name}: small_inv table {slews} x {loads}")
    assert header.library_name == "small_tt_025C_1v80"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.driver_waveform_name == "ramp"
    assert (slews, loads) == ([0.01, 0.1, 1.5], [0.0005, 0.05])


@pytest.mark.parametrize("old, new, attribute", [
    ("input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : abc ;", "input_threshold_pct_rise"),
    ("nom_voltage : 1.8000000000;", 'nom_voltage : "1.8x" ;', "nom_voltage"),
    ("nom_voltage : 1.8000000000;", "nom_voltage : 1.8 * 1 ;", "nom_voltage"),
    ("nom_voltage : 1.8000000000;", "nom_voltage : nan ;", "nom_voltage"),
    ("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 1e999 ;", "slew_derate_from_library"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(one, "pf");', "capacitive_load_unit"),
], ids=["word", "suffix", "expression", "nan", "overflow", "load scale"])
def test_garbled_header_number_fails(tmp_path, cache_home, old, new, attribute):
    garbled = small_copy(tmp_path, old, new)
    with pytest.raises(KitError) as caught:
        read_header(garbled)
    print(f"refused: {caught.value}")
    assert f"{attribute} " in str(caught.value)
    assert "is not a number" in str(caught.value)
    assert garbled.name in str(caught.value)


@pytest.mark.parametrize("cell, words", [
    ("nokit_cell", "no cell nokit_cell"),
    ("small_tie", "cell small_tie has no cell_rise table"),
])
def test_table_index_without_table_fails(cache_home, cell, words):
    read_table_index(SMALL, "small_inv")
    with pytest.raises(KitError) as caught:
        read_table_index(SMALL, cell)
    print(f"refused: {caught.value}")
    assert words in str(caught.value)
    assert SMALL.name in str(caught.value)


def test_cached_liberty_equals_parsed(tmp_path, cache_home, monkeypatch):
    lib = small_copy(tmp_path)
    parses = count_parses(monkeypatch)
    forget_liberty()
    first = read_header(lib), read_table_index(lib, "small_inv")
    assert len(parses) == 1
    assert len(list(cache_home.glob("liberty-*.json"))) == 1

    # read again as a fresh process would
    forget_liberty()
    second = read_header(lib), read_table_index(lib, "small_inv")
    print(f"second read from the cache, equal to the parse: {second == first}")
    assert len(parses) == 1
    assert second == first


@pytest.mark.parametrize("garble", ["truncated", "not utf-8", "wrong shape"])
def test_garbled_cache_is_made_again(tmp_path, cache_home, monkeypatch, garble):
    lib = small_copy(tmp_path)
    parses = count_parses(monkeypatch)
    forget_liberty()
    first = read_header(lib), read_table_index(lib, "small_inv")
    (cache,) = cache_home.glob("liberty-*.json")
    good = cache.read_bytes()

    # spoil the cache file
    if garble == "truncated":
        cache.write_bytes(good[:len(good) // 2])
    elif garble == "not utf-8":
        cache.write_bytes(b"\xff\xfe" + good)
    else:
        data = json.loads(good)
        data["cells"]["small_inv"] = 5
        cache.write_text(json.dumps(data))

    forget_liberty()
    second = read_header(lib), read_table_index(lib, "small_inv")
    print(f"{garble} cache: parsed {len(parses)} times")
    assert len(parses) == 2
    assert second == first
    assert json.loads(cache.read_bytes()) == json.loads(good)


def test_changed_liberty_is_parsed_again(tmp_path, cache_home, monkeypatch):
    lib = small_copy(tmp_path)
    parses = count_parses(monkeypatch)
    forget_liberty()
    assert read_header(lib).nom_voltage == 1.8

    # change one value, keep the size and move the mtime on
    before = lib.stat()
    lib.write_text(lib.read_text().replace("nom_voltage : 1.8000000000;", "nom_voltage : 1.6000000000;"))
    os.utime(lib, ns=(before.st_atime_ns, before.st_mtime_ns + 1_000_000_000))
    assert lib.stat().st_size == before.st_size

    forget_liberty()
    header = read_header(lib)
    print(f"changed Liberty: parsed {len(parses)} times, nom_voltage {header.nom_voltage}")
    assert len(parses) == 2
    assert header.nom_voltage == 1.6


def test_unwritable_cache_still_reads(tmp_path, monkeypatch):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    monkeypatch.setenv("XDG_CACHE_HOME", str(blocker / "cache"))
    lib = small_copy(tmp_path)
    forget_liberty()
    header = read_header(lib)
    print(f"uncached read of {header.library_name}")
    assert header.nom_voltage == 1.8
    assert sorted(tmp_path.iterdir()) == sorted([blocker, lib])


def test_unreadable_lef_size_fails():
    assert read_lef_size(CASES / "garbled.lef", "good_cell") == (1.38, 2.72)
    with pytest.raises(KitError) as caught:
        read_lef_size(CASES / "garbled.lef", "bad_size")
    print(f"refused: {caught.value}")
    assert "SIZE 1.38 BY abc" in str(caught.value)
    assert "bad_size" in str(caught.value)
    assert "garbled.lef" in str(caught.value)


def test_hand_written_subckt_reads():
    cell = read_subckt(CASES / "garbled.spice", "good_inv")
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert [(device.name, device.model, device.w, device.l) for device in cell.devices] == [
        ("X0", "sky130_fd_pr__nfet_01v8", 0.65, 0.15),
        ("X1", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
    ]


@pytest.mark.parametrize("cell, words", [
    ("missing_node", "X0 VGND A Y sky130_fd_pr__nfet_01v8"),
    ("bad_width", "w=abc"),
    ("no_length", "no l="),
    ("cut_short", "cut_short has no .ends"),
    ("open_at_end", "open_at_end has no .ends"),
    ("absent_cell", "no subcircuit absent_cell"),
])
def test_garbled_subckt_fails(cell, words):
    print(f"garbled case {cell}")
    with pytest.raises(KitError) as caught:
        read_subckt(CASES / "garbled.spice", cell)
    assert words in str(caught.value)
    assert "garbled.spice" in str(caught.value)


@pytest.mark.parametrize("text, value", [
    ("650000u", 0.65), ("1e+06u", 1.0), ("150000u", 0.15), ("0.42", 0.42), ("2meg", 2e6), ("5n", 5e-9),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == value


def test_lef_size(kit):
    width, height = kit.size(NAND2)
    print(f"{NAND2} is {width} x {height} um")
    assert (width, height) == (1.38, 2.72)
    assert kit.area(NAND2) == pytest.approx(3.7536, abs=1e-9)
    with pytest.raises(KitError, match="nokit_cell"):
        kit.size("nokit_cell")


def test_table_index(kit):
    slews, loads = kit.table_index(NAND2)
    print(f"{NAND2} table: {len(slews)} slews, {len(loads)} loads")
    assert len(slews) == 7 and slews[0] == 0.01
    assert len(loads) == 7 and loads[0] == 0.0005
    assert slews == sorted(slews) and loads == sorted(loads)


@pytest.mark.parametrize("model", [
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
])
def test_model_min_width(kit, model):
    width = kit.min_width(model)
    print(f"{model} narrowest bin {width} um")
    assert width == 0.42


def test_model_without_bins(kit):
    with pytest.raises(KitError, match="sky130_fd_pr__nofet"):
        kit.min_width("sky130_fd_pr__nofet")


def test_kit_units(kit):
    units = kit.units
    assert (units.time, units.capacitance, units.voltage) == (1e-9, 1e-12, 1.0)
    assert (units.current, units.resistance, units.power) == (1e-3, 1e3, 1e-9)
    assert kit.nom_voltage == 1.8


def test_header_in_ps_and_ff_converts(kit):
    header = dataclasses.replace(kit.header, time_unit="10ps", capacitive_load_unit=(1.0, "ff"),
                                 voltage_unit="1mV", leakage_power_unit="1pW")
    units = Units.from_header(header)
    assert (units.time, units.capacitance, units.voltage, units.power) == (1e-11, 1e-15, 1e-3, 1e-12)
    assert units.ps(0.3) == pytest.approx(3.0)


def fake_kit(kit, tmp_path, old, new):
    """A kit folder whose Liberty header has one line changed"""
    root = tmp_path / "sky130A"
    text = header_text(kit)
    assert old in text
    lib = root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    for path in (lib, root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice",
                 root / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef",
                 root / "libs.tech" / "combined" / "sky130.lib.spice"):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    lib.write_text(text.replace(old, new) + '    cell ("stub") {\n    }\n}\n')
    return tmp_path


@pytest.mark.parametrize("old, new, words", [
    ('time_unit : "1ns"', 'time_unit : "1us"', "time_unit '1us' is not a Liberty unit"),
    ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "nf")',
     "capacitive_load_unit (1, nf) is not in ff or pf"),
    ('leakage_power_unit : "1nW"', 'leakage_power_unit : "1nJ"', "leakage_power_unit '1nJ'"),
])
def test_header_in_other_units_is_refused(kit, tmp_path, cache_home, old, new, words):
    with pytest.raises(KitError) as caught:
        load_kit("sky130A", pdk_root=fake_kit(kit, tmp_path, old, new))
    print(f"refused: {caught.value}")
    assert words in str(caught.value)
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib" in str(caught.value)
