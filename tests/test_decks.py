"""Deck templates"""

import dataclasses
import re

import pytest

from bisdat import decks, netlist
from bisdat.kit import load_kit
from bisdat.pool import deck_key
from bisdat.units import Units


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


def test_arcs_follow_the_function():
    assert decks.arcs(("A",), {"Y": "!A"}) == [decks.Arc("A", "Y", (), "negative_unate")]
    nand = decks.arcs(("A", "B"), {"Y": "!(A&B)"})
    assert [(a.pin, a.side, a.sense) for a in nand] == [("A", (("B", 1),), "negative_unate"),
                                                        ("B", (("A", 1),), "negative_unate")]
    nor = decks.arcs(("A", "B"), {"Y": "!(A|B)"})
    assert [(a.pin, a.side) for a in nor] == [("A", (("B", 0),)), ("B", (("A", 0),))]
    buffer = decks.arcs(("A",), {"X": "A"})
    assert buffer[0].sense == "positive_unate" and buffer[0].output_edge("rise") == "rise"


def test_ramp_takes_the_slew_over_the_threshold_span(kit):
    # 20 % to 80 % of a straight ramp is 60 % of it, so 0.3 ns of slew is a 0.5 ns ramp
    assert decks.ramp_time(0.3, kit.header, "rise") == pytest.approx(0.5)
    assert decks.ramp_time(0.3, kit.header, "fall") == pytest.approx(0.5)


def arc_text(kit, temperature, tmp_path, header=None, scale=(1.0, 1.0)):
    """The NAND2 A arc at 0.6 V; scale multiplies times and loads for a header in other units"""
    header = header or kit.header
    time, load = scale
    subckt = netlist.build_subckt(kit, "NAND2", "baseline")
    setting = decks.Setting(kit.model_lib, temperature, 0.6, header, Units.from_header(header))
    arc = decks.arcs(("A", "B"), {"Y": "!(A&B)"})[0]
    path = tmp_path / f"{subckt.name}.sp"
    path.write_text(netlist.netlist_text(subckt))
    points = [("rise", 0.3 * time, 0.002 * load), ("fall", 0.3 * time, 0.004 * load)]
    return decks.arc_deck("t", setting, subckt, path, arc, points, 0.05 * time, 20.0 * time, 0.01 * time).text


def test_arc_deck_thresholds_and_title(kit, tmp_path):
    text = arc_text(kit, 25, tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("* bisdat arc")
    assert ".temp 25" in lines
    # input rises 0.05 ns to 0.55 ns, side input B high, delay at 50 % and slew 20 % to 80 % of 0.6 V
    assert "vin0 in0 0 pwl(0 0 5e-11 0 5.5e-10 0.6)" in lines
    assert re.search(r"^x0 in0 vdd vss vss vdd vdd out0 sky130_fd_sc_hd__nand2_1$", text, re.M)
    assert ".meas tran delay0 trig v(in0) val=0.3 rise=1 targ v(out0) val=0.3 fall=1" in lines
    assert ".meas tran slew0 trig v(out0) val=0.48 fall=1 targ v(out0) val=0.12 fall=1" in lines
    assert ".meas tran slew1 trig v(out1) val=0.12 rise=1 targ v(out1) val=0.48 rise=1" in lines
    assert "cl1 out1 0 4e-15" in lines
    assert ".tran 1e-11 2e-08" in lines


def written(kit, tmp_path, cell, variant):
    subckt = netlist.build_subckt(kit, cell, variant)
    path = tmp_path / f"{subckt.name}.sp"
    path.write_text(netlist.netlist_text(subckt))
    return subckt, path


def fo4_text(kit, temperature, tmp_path, header=None):
    subckt, path = written(kit, tmp_path, "INV", "baseline")
    setting = decks.Setting(kit.model_lib, temperature, 1.8, header or kit.header, kit.units)
    return decks.fo4_deck("fo4", setting, subckt, path, 0.1, 0.05, 2.0).text


def cap_text(kit, temperature, tmp_path, header=None):
    subckt, path = written(kit, tmp_path, "NAND2", "baseline")
    setting = decks.Setting(kit.model_lib, temperature, 0.6, header or kit.header, kit.units)
    arcs = {arc.pin: arc for arc in decks.arcs(("A", "B"), {"Y": "!(A&B)"})}
    return decks.cap_deck("c", setting, subckt, path, arcs, 0.3, 0.002, 2.0, 0.1).text


def leak_text(kit, temperature, tmp_path):
    subckt, path = written(kit, tmp_path, "NOR2", "svt")
    setting = decks.Setting(kit.model_lib, temperature, 1.8, kit.header, kit.units)
    return decks.leak_deck("l", setting, subckt, path, ("A", "B"))[0].text


@pytest.mark.parametrize("temperature", [-40, 125])
@pytest.mark.parametrize("kind", ["arc", "fo4", "cap", "leak"])
def test_temperature_is_in_every_deck_and_its_key(kit, tmp_path, temperature, kind):
    render = {"arc": arc_text, "fo4": fo4_text, "cap": cap_text, "leak": leak_text}[kind]
    text = render(kit, temperature, tmp_path)
    found = [line for line in text.splitlines() if line.startswith(".temp")]
    print(f"{kind} deck at {temperature} C: {found}")
    assert found == [f".temp {temperature}"]
    assert deck_key(text) != deck_key(render(kit, 25, tmp_path))


def test_leak_deck_has_every_input_state(kit, tmp_path):
    subckt = netlist.build_subckt(kit, "NOR2", "svt")
    setting = decks.Setting(kit.model_lib, 25, 1.8, kit.header, kit.units)
    deck, conditions = decks.leak_deck("l", setting, subckt, tmp_path / "n.sp", ("A", "B"))
    assert conditions == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert "x3 vdd3 vdd3 vss vss vdd3 vdd3 out3_Y bisdat_svt__nor2_1" in deck.text.splitlines()


def test_a_header_in_ps_and_ff_gives_the_same_deck(kit, tmp_path):
    header = dataclasses.replace(kit.header, time_unit="1ps", capacitive_load_unit=(1.0, "ff"))
    assert arc_text(kit, 25, tmp_path, header, (1000.0, 1000.0)) == arc_text(kit, 25, tmp_path)


def fall_30_70(kit):
    return dataclasses.replace(kit.header, slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0)


def test_each_edge_ramps_by_its_own_thresholds(kit, tmp_path):
    header = fall_30_70(kit)
    assert decks.ramp_time(0.3, header, "rise") == pytest.approx(0.5)
    assert decks.ramp_time(0.3, header, "fall") == pytest.approx(0.75)

    # the falling copy ramps from 0.05 ns for 0.75 ns and measures its rising output from 20 % to 80 %
    lines = arc_text(kit, 25, tmp_path, header).splitlines()
    assert "vin1 in1 0 pwl(0 0.6 5e-11 0.6 8e-10 0)" in lines
    assert ".meas tran slew1 trig v(out1) val=0.12 rise=1 targ v(out1) val=0.48 rise=1" in lines
    assert ".meas tran slew0 trig v(out0) val=0.42 fall=1 targ v(out0) val=0.18 fall=1" in lines


def test_fanout_of_four_ramps_each_edge_by_its_own_thresholds(kit, tmp_path):
    subckt = netlist.build_subckt(kit, "INV", "baseline")
    setting = decks.Setting(kit.model_lib, 25, 1.8, fall_30_70(kit), kit.units)
    text = decks.fo4_deck("fo4", setting, subckt, "inv.sp", 0.1, 0.05, 2.0).text

    # rise 0.05 to 0.05 + 0.1 / 0.6 ns, fall 2 ns later for 0.1 / 0.4 ns
    assert "vin n0 0 pwl(0 0 5e-11 0 2.16667e-10 1.8 2.21667e-09 1.8 2.46667e-09 0)" in text.splitlines()
    assert ".meas tran fall trig v(n3) val=1.26 fall=1 targ v(n3) val=0.54 fall=1" in text.splitlines()
    assert ".meas tran rise trig v(n3) val=0.36 rise=1 targ v(n3) val=1.44 rise=1" in text.splitlines()


def ramps(text, source):
    """Times each edge of a source's PWL takes, in seconds"""
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times, volts = values[0::2], values[1::2]
    return [times[k + 1] - times[k] for k in range(len(times) - 1) if volts[k + 1] != volts[k]]


def test_slew_derate_scales_every_ramp(kit, tmp_path):
    derated = dataclasses.replace(kit.header, slew_derate_from_library=0.5,
                                  slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
                                  slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0)
    plain = dataclasses.replace(derated, slew_derate_from_library=1.0)

    # index slew x 0.5 over a span of 80 % rising and 40 % falling, at 0.3 ns in the arc and cap decks and 0.1 ns in fo4
    expected = {"arc": [0.3e-9 * 0.5 / 0.8, 0.3e-9 * 0.5 / 0.4],
                "fo4": [0.1e-9 * 0.5 / 0.8, 0.1e-9 * 0.5 / 0.4],
                "cap": [0.3e-9 * 0.5 / 0.8, 0.3e-9 * 0.5 / 0.4]}

    def every_ramp(header):
        arc = arc_text(kit, 25, tmp_path, header)
        return {"arc": ramps(arc, "vin0") + ramps(arc, "vin1"),
                "fo4": ramps(fo4_text(kit, 25, tmp_path, header), "vin"),
                "cap": ramps(cap_text(kit, 25, tmp_path, header), "vin0")}

    found = every_ramp(derated)
    whole = every_ramp(plain)
    print("rise and fall ramps at derate 0.5: " + ", ".join(
        f"{kind} {edges[0] * 1e12:.2f} ps and {edges[1] * 1e12:.2f} ps" for kind, edges in found.items()))
    for kind, edges in found.items():
        assert edges == pytest.approx(expected[kind], rel=1e-9)
        assert [w / e for w, e in zip(whole[kind], edges)] == pytest.approx([2.0, 2.0], rel=1e-9)
