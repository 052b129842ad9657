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
        return {"rise": rise * 1e-9, "fall": fall * 1e-9}

    spice = Spice(fo4=fo4)
    run = chain_run(kit, tmp_path, spice, ("baseline", "svt"), (0.6,), ("INV",))
    slews.scale_slews(run)
    print(f"ratios {run.ratios}")
    assert sorted(deck.name for deck in spice.decks) == ["fo4-baseline-0v600", "fo4-baseline-1v800",
                                                         "fo4-svt-0v600", "fo4-svt-1v800"]
    assert run.fo4["svt", 0.6] == pytest.approx({"rise": 3.0, "fall": 90.0})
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
            return Result(deck.name, "fake", {"fall": 1e-10}, ["rise"], False, None, None)
        return Result(deck.name, "fake", {"rise": 2e-10, "fall": 1e-10}, [], False, None, None)

    run = chain_run(kit, tmp_path, answer, supplies=(1.8,))
    slews.scale_slews(run)
    stops = [float(deck.text.split(".tran ")[1].split()[1]) for deck in seen]
    print(f"stops {stops}")
    # 2 ns of settling after each edge at first, then 4 ns and 8 ns
    assert len(stops) == 3 and stops[-1] >= 10e-9 > stops[-2]
    assert stops[1] - stops[0] == pytest.approx(2 * 2e-9)
    assert run.fo4["baseline", 1.8] == pytest.approx({"rise": 0.2, "fall": 0.1})


@pytest.mark.parametrize("answer, attempts, words", [
    (Result("fo4", "k", {"fall": 1e-10}, ["rise"], False, None, None), slews.FO4_RETRIES + 1,
     "fanout-of-four output never settled (['rise'] not measured) after 12 doublings of the transient"),
    (Result("fo4", "k", {}, [], False, "ngspice exit status -9\nKilled", None), characterise.RETRIES + 1,
     "fanout-of-four run failed 4 times: ngspice exit status -9 | Killed"),
])
def test_a_fanout_of_four_that_fails_leaves_its_variant_out(kit, tmp_path, answer, attempts, words):
    run = chain_run(kit, tmp_path, lambda deck: answer)
    slews.scale_slews(run)
    print(f"{run.rounds} chain runs: {run.unscaled['baseline', 0.6]}")
    assert run.rounds == 2 * attempts and run.ratios == {}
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
        return Result("fo4", "k", {"rise": 2e-9, "fall": 1e-9}, [], False, None, None)

    run = chain_run(kit, tmp_path, answer)
    slews.scale_slews(run)
    print(f"unscaled at 0.6 V: {run.unscaled['baseline', 0.6]}")
    assert run.fo4 == {("baseline", 0.6): {"rise": pytest.approx(2.0), "fall": pytest.approx(1.0)}}
    _, misses = models.models(run, [], {})
    assert misses[2] == ("sky130_fd_sc_hd__inv_1", "tt_025C_0v60", "no slew scale, because at the nominal "
                         "supply the fanout-of-four run failed 4 times: ngspice exit status -9 | Killed")
