"""Pin capacitance and leakage against a second simulation"""

import re
import subprocess

import pytest

from bisdat import characterise, decks
from bisdat.characterise.pins import characterise_pins
from bisdat.config import Config
from bisdat.kit import load_kit
from bisdat.pool import Deck, run_decks
from fakespice import SpiceRun, Spice

CELL = "sky130_fd_sc_hd__nand2_1"
SUPPLY = 1.8


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    kit = load_kit("sky130A")
    run = characterise.Run(Config(cells=["NAND2"], variants=["baseline"], supplies=[SUPPLY]), kit, build, 1, False)
    run.write_netlists()
    run.ratios = {("baseline", SUPPLY): {"rise": 1.0, "fall": 1.0}}
    print("characterising NAND2 pins at 1.8 V")
    pins = run.characterise_pins()[SUPPLY, CELL]
    assert not pins["failed"]
    return kit, run, pins, build


def one_edge_deck(kit, run, start: float, end: float) -> Deck:
    """Pin A with B high and the load of the cap deck, one input edge only, from rest to rest"""
    slews, loads = kit.table_index("sky130_fd_sc_hd__nand2_1")
    ramp = decks.ramp_time(slews[len(slews) // 2], kit.header, "rise")
    return Deck("one-edge", f"""* NAND2 pin A charge over one edge
.lib "{kit.model_lib}" tt
.temp 25
.include "{run.netlists[CELL]}"
.option reltol=1e-4
vdd vdd 0 {SUPPLY}
vss vss 0 0
vin a 0 pwl(0 {start} 1n {start} {1 + ramp}n {end})
x1 a vdd vss vss vdd vdd y {CELL}
cl y 0 {loads[1]}p
.tran 1p 12n
.meas tran charge integ i(vin) from=0 to=12n
.end
""")


def test_ports_are_in_the_order_the_second_deck_uses(measured):
    kit, run, _, _ = measured
    assert run.subckts[CELL].ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")


def test_units_are_the_kit_units(measured):
    kit, *_ = measured
    assert kit.header.capacitive_load_unit == (1.0, "pf")
    assert kit.header.leakage_power_unit == "1nW"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitance_per_edge(measured, edge):
    kit, run, pins, build = measured
    start, end = (0.0, SUPPLY) if edge == "rise" else (SUPPLY, 0.0)
    result = run_decks([one_edge_deck(kit, run, start, end)], build / "cache", build / "runs", 1, False)[0]
    charge = abs(result.values["charge"])
    second = charge / SUPPLY * 1e12
    written = pins["capacitance"]["A"][0 if edge == "rise" else 1]
    print(f"pin A {edge}: {written:.5f} pF from the cap deck, {second:.5f} pF from one edge")
    assert written == pytest.approx(second, rel=0.02)


def operating_power(kit, run, build, state: str) -> float:
    """Power that ngspice itself reports for the supply source at an operating point, in W"""
    levels = {pin: ("0" if f"!{pin}" in state.split("&") else str(SUPPLY)) for pin in ("A", "B")}
    folder = build / "op" / state.replace("!", "n").replace("&", "_")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "op.sp").write_text(f"""* NAND2 leakage at an operating point
.lib "{kit.model_lib}" tt
.temp 25
.include "{run.netlists[CELL]}"
.option gmin=1e-15
vdd vdd 0 {SUPPLY}
va a 0 {levels["A"]}
vb b 0 {levels["B"]}
x1 a b 0 0 vdd vdd y {CELL}
.control
op
print @vdd[p]
.endc
.end
""")
    completed = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    match = re.search(r"^@vdd\[p\] = (\S+)$", completed.stdout, re.M)
    assert match, completed.stdout[-2000:] + completed.stderr[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("state", ["!A&!B", "A&!B", "!A&B", "A&B"])
def test_leakage_per_state_against_the_source_power_at_an_operating_point(measured, state):
    # the source delivers the power, so ngspice gives it a negative sign
    kit, run, pins, build = measured
    second = -operating_power(kit, run, build, state) / 1e-9
    written = dict(pins["leakage"])[state]
    print(f"leakage {state}: {written:.4g} nW written, {second:.4g} nW at the operating point")
    assert written == pytest.approx(second, rel=0.02)


# pins on answers from formulas

def fake_run(kit, tmp_path, spice):
    run = SpiceRun(Config(cells=["NAND2"], variants=["baseline"], supplies=[SUPPLY]), kit, tmp_path, 1, False)
    run.spice = spice
    run.write_netlists()
    run.ratios = {("baseline", SUPPLY): {"rise": 1.0, "fall": 1.0}}
    return run


def test_charge_and_current_by_hand(tmp_path):
    # 3 fF takes 5.4 fC at 1.8 V, and 10 pA from 1.8 V is 0.018 nW
    run = fake_run(load_kit("sky130A"), tmp_path, Spice(capacitance=3e-15, leakage=10e-12))
    pins = characterise_pins(run)[SUPPLY, CELL]
    print(pins)
    assert pins["failed"] == []
    assert pins["capacitance"] == {"A": pytest.approx((0.003, 0.003)), "B": pytest.approx((0.003, 0.003))}
    assert [when for when, _ in pins["leakage"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert [power for _, power in pins["leakage"]] == pytest.approx([0.018] * 4)


def test_each_missing_measure_is_named(tmp_path):
    spice = Spice(drop=lambda deck, name: name in ("leak1", "qfall1"))
    pins = characterise_pins(fake_run(load_kit("sky130A"), tmp_path, spice))[SUPPLY, CELL]
    print(pins["failed"])
    assert pins["failed"] == ["pin B capacitance not measured", "leakage !A&B not measured"]
    assert list(pins["capacitance"]) == ["A"] and len(pins["leakage"]) == 3


def test_a_failed_run_is_named_with_its_log_tail(tmp_path):
    spice = Spice(error=lambda deck: "ngspice exit status -9\nKilled" if deck.name.startswith("cap-") else None)
    pins = characterise_pins(fake_run(load_kit("sky130A"), tmp_path, spice))[SUPPLY, CELL]
    print(pins["failed"])
    assert pins["failed"][0] == "capacitance run failed twice: ngspice exit status -9 | Killed"
    assert pins["failed"][1:] == ["pin A capacitance not measured", "pin B capacitance not measured"]
    assert len(pins["leakage"]) == 4
