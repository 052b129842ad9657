"""Process kit reader checks"""

import dataclasses
import os
import re
from pathlib import Path

import pytest

from bisdat.kit import KitError, load_kit, read_header, read_subckt, spice_number
from bisdat.units import Units

CASES = Path(__file__).resolve().parent / "cases" / "kit"
NAND2 = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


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
def test_header_missing_attribute(kit, tmp_path, attribute):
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
def test_header_in_other_units_is_refused(kit, tmp_path, old, new, words):
    with pytest.raises(KitError) as caught:
        load_kit("sky130A", pdk_root=fake_kit(kit, tmp_path, old, new))
    print(f"refused: {caught.value}")
    assert words in str(caught.value)
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib" in str(caught.value)
