"""Slew scale from the fanout-of-four inverter, on answers from formulas"""

import pytest

from bisdat import characterise
from bisdat.characterise import arcs, models, slews
from bisdat.config import Config
from bisdat.kit import load_kit
from bisdat.pool import Result
from fakespice import SpiceRun, Spice


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


def chain_run(kit, tmp_path, spice, variants=("baseline",), supplies=(1.8, 0.6), cells=("INV", "NAND2")):
    run = SpiceRun(Config(cells=list(cells), variants=list(variants), supplies=list(supplies)), kit, tmp_path, 1, False)
    run.spice = spice
    return run


# fanout-of-four slews in ns by variant and supply
FO4 = {("baseline", 1.8): (0.1, 0.08), ("baseline", 0.6): (200.0, 80.0),
       ("svt", 1.8): (0.1, 0.1), ("svt", 0.6): (3.0, 90.0)}


def test_each_variant_scales_by_its_own_inverter(kit, tmp_path):
    def fo4(variant, supply):
        rise, fall = FO4[variant, round(supply, 3)]
        return {"rise": rise * 1e-9, "fall": fall * 1e-9, "delay_rise": rise * 0.6e-9, "delay_fall": fall * 0.4e-9}

    spice = Spice(fo4=fo4)
    run = chain_run(kit, tmp_path, spice, ("baseline", "svt"), (0.6,), ("INV",))
    slews.scale_slews(run)
    print(f"ratios {run.ratios}")
    assert sorted(deck.name for deck in spice.decks) == ["fo4-baseline-0v600", "fo4-baseline-1v800",
                                                         "fo4-svt-0v600", "fo4-svt-1v800"]
    assert run.rounds == 1
    assert run.fo4["svt", 0.6] == pytest.approx({"rise": 3.0, "fall": 90.0})
    assert run.fo4_delays["svt", 0.6] == pytest.approx({"rise": 1.8, "fall": 36.0})
    assert run.fo4_delays["baseline", 1.8] == pytest.approx({"rise": 0.06, "fall": 0.032})
    assert run.ratios == {("baseline", 0.6): pytest.approx({"rise": 2000.0, "fall": 1000.0}),
                          ("svt", 0.6): pytest.approx({"rise": 30.0, "fall": 900.0}),
                          ("baseline", 1.8): {"rise": 1.0, "fall": 1.0}, ("svt", 1.8): {"rise": 1.0, "fall": 1.0}}

    # every table's index is the kit's, times its own variant's and edge's ratio
    index, _ = kit.table_index("sky130_fd_sc_hd__inv_1")
    tables = {(table.variant, table.edge): table.grid.slews for table in arcs.make_tables(run)}
    assert tables["baseline", "rise"] == pytest.approx([2000.0 * slew for slew in index])
    assert tables["baseline", "fall"] == pytest.approx([1000.0 * slew for slew in index])
    assert tables["svt", "rise"] == pytest.approx([30.0 * slew for slew in index])
    assert tables["svt", "fall"] == pytest.approx([900.0 * slew for slew in index])


def test_an_unsettled_chain_doubles_its_settling_time(kit, tmp_path):
    # the chain's output settles only once the deck runs past 10 ns
    seen = []

    def answer(deck):
        seen.append(deck)
        stop = float(deck.text.split(".tran ")[1].split()[1])
        if stop < 10e-9:
            return Result(deck.name, "fake", {"fall": 1e-10, "delay_fall": 5e-11}, ["rise", "delay_rise"],
                          False, None, None)
        return Result(deck.name, "fake", {"rise": 2e-10, "fall": 1e-10, "delay_rise": 1e-10, "delay_fall": 5e-11},
                      [], False, None, None)

    run = chain_run(kit, tmp_path, answer, supplies=(1.8,))
    slews.scale_slews(run)
    stops = [float(deck.text.split(".tran ")[1].split()[1]) for deck in seen]
    print(f"stops {stops}")
    # 2 ns of settling after each edge at first, then 4 ns and 8 ns
    assert len(stops) == 3 and stops[-1] >= 10e-9 > stops[-2]
    assert stops[1] - stops[0] == pytest.approx(2 * 2e-9)
    assert run.fo4["baseline", 1.8] == pytest.approx({"rise": 0.2, "fall": 0.1})
    assert run.fo4_delays["baseline", 1.8] == pytest.approx({"rise": 0.1, "fall": 0.05})


@pytest.mark.parametrize("answer, attempts, words", [
    (Result("fo4", "k", {"rise": 2e-10, "fall": 1e-10, "delay_fall": 5e-11}, ["delay_rise"], False, None, None),
     slews.FO4_RETRIES + 1,
     "fanout-of-four output never settled (['delay_rise'] not measured) after 12 doublings of the transient"),
    (Result("fo4", "k", {}, [], False, "ngspice exit status -9\nKilled", None), characterise.RETRIES + 1,
     "fanout-of-four run failed 4 times: ngspice exit status -9 | Killed"),
])
def test_a_fanout_of_four_that_fails_leaves_its_variant_out(kit, tmp_path, answer, attempts, words):
    seen = []
    run = chain_run(kit, tmp_path, lambda deck: seen.append(deck) or answer)
    slews.scale_slews(run)
    print(f"{run.rounds} rounds of {len(seen)} chain runs: {run.unscaled['baseline', 0.6]}")

    # both supplies' chains run in every round
    assert run.rounds == attempts and len(seen) == 2 * attempts and run.ratios == {}
    assert arcs.make_tables(run) == []
    cell_models, misses = models.models(run, [], {})
    assert cell_models == {1.8: {}, 0.6: {}}
    assert [(name, corner) for name, corner, _ in misses] == [
        ("sky130_fd_sc_hd__inv_1", "tt_025C_1v80"), ("sky130_fd_sc_hd__nand2_1", "tt_025C_1v80"),
        ("sky130_fd_sc_hd__inv_1", "tt_025C_0v60"), ("sky130_fd_sc_hd__nand2_1", "tt_025C_0v60")]
    assert misses[0][2] == words and misses[2][2] == words


def test_a_fanout_of_four_that_fails_at_the_nominal_supply_leaves_every_supply_out(kit, tmp_path):
    def answer(deck):
        if "at 1.800 V" in deck.text.splitlines()[0]:
            return Result("fo4", "k", {}, [], False, "ngspice exit status -9\nKilled", None)
        return Result("fo4", "k", {"rise": 2e-9, "fall": 1e-9, "delay_rise": 1e-9, "delay_fall": 5e-10}, [],
                      False, None, None)

    run = chain_run(kit, tmp_path, answer)
    slews.scale_slews(run)
    print(f"unscaled at 0.6 V: {run.unscaled['baseline', 0.6]}")
    assert run.fo4 == {("baseline", 0.6): {"rise": pytest.approx(2.0), "fall": pytest.approx(1.0)}}
    _, misses = models.models(run, [], {})
    assert misses[2] == ("sky130_fd_sc_hd__inv_1", "tt_025C_0v60", "no slew scale, because at the nominal "
                         "supply the fanout-of-four run failed 4 times: ngspice exit status -9 | Killed")


# the fanout-of-four figures of a real run, against crossings read from its own waveforms

def crossing(times, values, level, rising, after=0.0):
    """First time after `after` at which the waveform passes level in the given sense, by linear
    interpolation between time points"""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        low, high = values[k - 1], values[k]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V")


def test_fanout_of_four_figures_against_the_waveforms_of_a_second_run(kit, tmp_path):
    import subprocess

    from bisdat import decks, netlist
    from bisdat.characterise import Run

    run = Run(Config(cells=["INV"], variants=["baseline"], supplies=[1.8]), kit, tmp_path / "build", 1, False)
    slews.scale_slews(run)
    slew, delay = run.fo4["baseline", 1.8], run.fo4_delays["baseline", 1.8]

    # the same chain, with its settling time as the run found it, written out point by point
    subckt = netlist.build_subckt(kit, "INV", "baseline")
    path = tmp_path / "inv.sp"
    path.write_text(netlist.netlist_text(subckt))
    setting = decks.Setting(kit.model_lib, 25, 1.8, kit.header, kit.units)
    text = decks.fo4_deck("fo4", setting, subckt, path, run.time(slews.FO4_SLEW), run.time(50e-12),
                          run.time(slews.FO4_SETTLE)).text
    text = text.replace(".end", ".control\nrun\nset wr_singlescale\nwrdata wave.txt v(n2) v(n3)\n.endc\n.end")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "fo4.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "fo4.sp"], cwd=tmp_path, capture_output=True, timeout=300, check=True)
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "wave.txt").read_text().splitlines()]
    times, n2, n3 = ([row[k] for row in rows] for k in range(3))

    # n2 rises and n3 falls first, then n2 falls and n3 rises; thresholds from the kit header
    header, vdd = kit.header, 1.8
    half = header.input_threshold_pct_rise / 100 * vdd
    fall_at = crossing(times, n3, header.output_threshold_pct_fall / 100 * vdd, False)
    fall_delay = fall_at - crossing(times, n2, half, True)
    n2_falls = crossing(times, n2, header.input_threshold_pct_fall / 100 * vdd, False, fall_at)
    rise_delay = crossing(times, n3, header.output_threshold_pct_rise / 100 * vdd, True, n2_falls) - n2_falls
    low, high = header.slew_lower_threshold_pct_rise / 100 * vdd, header.slew_upper_threshold_pct_rise / 100 * vdd
    fall_slew = crossing(times, n3, low, False) - crossing(times, n3, high, False)
    rise_slew = crossing(times, n3, high, True, n2_falls) - crossing(times, n3, low, True, n2_falls)
    second = {"delay_rise": rise_delay, "delay_fall": fall_delay, "rise": rise_slew, "fall": fall_slew}
    written = {"delay_rise": delay["rise"], "delay_fall": delay["fall"], "rise": slew["rise"], "fall": slew["fall"]}
    print({name: f"{run.time(second[name]) * 1e3:.2f} ps waveform, {written[name] * 1e3:.2f} ps run" for name in second})
    for name in second:
        assert written[name] == pytest.approx(run.time(second[name]), rel=0.01)

    # the edges differ enough that a swap of rise and fall would show
    assert delay["rise"] > 1.2 * delay["fall"] and slew["rise"] > 1.2 * slew["fall"]


def test_a_settled_chain_is_not_run_again_while_another_doubles(kit, tmp_path):
    # the 0.6 V chain settles only past 2 us; the 1.8 V one at once
    seen = []

    def answer(deck):
        seen.append(deck.name)
        stop = float(deck.text.split(".tran ")[1].split()[1])
        values = {"rise": 2e-10, "fall": 1e-10, "delay_rise": 1e-10, "delay_fall": 5e-11}
        if "0v600" in deck.name and stop < 2e-6:
            return Result(deck.name, "fake", {"fall": 1e-10}, ["rise", "delay_rise", "delay_fall"], False, None, None)
        return Result(deck.name, "fake", values, [], False, None, None)

    run = chain_run(kit, tmp_path, answer)
    slews.scale_slews(run)
    print(f"{run.rounds} rounds: {seen}")
    assert seen.count("fo4-baseline-1v800") == 1 and seen.count("fo4-baseline-0v600") == run.rounds > 2
    assert run.ratios["baseline", 0.6] == pytest.approx({"rise": 1.0, "fall": 1.0})
