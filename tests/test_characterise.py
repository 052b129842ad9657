"""Measurement bookkeeping without ngspice"""

from pathlib import Path

import pytest

from bisdat import characterise, decks, grid
from bisdat.config import Config
from bisdat.kit import load_kit
from bisdat.pool import Result


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


class Recorder(characterise.Run):
    """Answers every arc deck from a formula, leaving out the measures named in drop"""

    def __init__(self, kit, drop=(), slew_scale=1.0):
        super().__init__(Config(cells=["INV"], variants=["baseline"], supplies=[1.8]), kit, Path("unused"), 1, False)
        self.drop = set(drop)
        self.slew_scale = slew_scale
        self.fo4 = {("baseline", 1.8): {"rise": 0.05, "fall": 0.04}}
        self.ratios = {("baseline", 1.8): {"rise": 1.0, "fall": 1.0}}
        self.subckts = {"sky130_fd_sc_hd__inv_1": None}
        self.netlists = {"sky130_fd_sc_hd__inv_1": Path("inv.sp")}
        self.decks_run = 0

    def arc_decks(self, groups, factor):
        owners = []
        for group_key, (tables, points) in groups.items():
            owners.append((group_key, tables, points, self.step("baseline", 1.8, min(p[2] for p in points)) / factor))
        return [None] * len(owners), owners

    def run(self, deck_list):
        self.decks_run += 1
        results = []
        for group_key, tables, points, step in self.owners:
            values = {}
            for index, (edge, slew, load) in enumerate(points):
                if (edge, slew, load) in self.drop:
                    continue
                values[f"delay{index}"] = (0.01 + 0.2 * slew + 5 * load) * 1e-9
                values[f"slew{index}"] = (0.02 + 8 * load) * self.slew_scale * 1e-9
            results.append(Result("x", "k", values, [], False, None, None))
        return results

    def measure(self, tables):
        original = self.arc_decks

        def remember(groups, factor):
            deck_list, self.owners = original(groups, factor)
            return deck_list, self.owners

        self.arc_decks = remember
        super().measure(tables)


def inverter_tables(run):
    arc = decks.Arc("A", "Y", (), "negative_unate")
    return [characterise.Table("INV", "baseline", "sky130_fd_sc_hd__inv_1", arc, edge, 1.8, 25,
                               grid.Grid([0.01, 0.1], [0.001, 0.01])) for edge in ("rise", "fall")]


def test_every_point_measured_converts_to_ns(kit):
    run = Recorder(kit)
    tables = inverter_tables(run)
    run.measure(tables)
    assert all(table.status == "open" for table in tables)
    delay, slew = tables[0].grid.measured[grid.key(0.1, 0.01)]
    assert delay == pytest.approx(0.01 + 0.02 + 0.05)
    assert slew == pytest.approx(0.02 + 0.08)


def test_a_point_that_never_settles_fails_its_table_only(kit):
    run = Recorder(kit, drop={("fall", 0.1, 0.01)})
    tables = inverter_tables(run)
    run.measure(tables)
    assert [table.status for table in tables] == ["open", "fail"]
    assert "did not settle" in tables[1].note
    assert run.decks_run == characterise.RETRIES + 1


def test_an_edge_of_too_few_steps_is_not_kept(kit):
    # output slews far below five time steps are refused, never written
    run = Recorder(kit, slew_scale=1e-3)
    tables = inverter_tables(run)
    run.measure(tables)
    assert [table.status for table in tables] == ["fail", "fail"]


def test_failed_table_leaves_the_cell_out_and_lists_it(kit):
    run = Recorder(kit, drop={("fall", 0.1, 0.01)})
    tables = inverter_tables(run)
    run.measure(tables)
    tables[0].status = "ok"
    pins = {(1.8, "sky130_fd_sc_hd__inv_1"): {"capacitance": {"A": (0.002, 0.002)},
                                               "leakage": [("!A", 0.001), ("A", 0.002)], "failed": []}}
    models, misses = run.models(tables, pins)
    assert models[1.8] == {}
    # the falling input edge makes the output rise
    [(name, corner, reason)] = misses
    assert (name, corner) == ("sky130_fd_sc_hd__inv_1", "tt_025C_1v80")
    assert reason.startswith("sky130_fd_sc_hd__inv_1/A->Y/rise/tt_025C_1v80: 1 points")


def test_missing_leakage_leaves_the_cell_out(kit):
    run = Recorder(kit)
    tables = inverter_tables(run)
    for table in tables:
        table.status = "ok"
    pins = {(1.8, "sky130_fd_sc_hd__inv_1"): {"capacitance": {"A": (0.002, 0.002)},
                                               "leakage": [("!A", 0.001)], "failed": ["leakage A not measured"]}}
    models, misses = run.models(tables, pins)
    assert models[1.8] == {} and "leakage A not measured" in misses[0][2]


def test_each_variant_scales_by_its_own_inverter(kit):
    run = characterise.Run(Config(cells=["INV"], variants=["baseline", "svt"], supplies=[0.6]), kit,
                           Path("unused"), 1, False)
    run.ratios = {("baseline", 0.6): {"rise": 2000.0, "fall": 1000.0},
                  ("svt", 0.6): {"rise": 30.0, "fall": 900.0}}
    slews, _ = kit.table_index("sky130_fd_sc_hd__inv_1")
    tables = {(table.variant, table.edge): table.grid.slews for table in run.make_tables()}
    assert tables["baseline", "rise"] == pytest.approx([2000.0 * slew for slew in slews])
    assert tables["baseline", "fall"] == pytest.approx([1000.0 * slew for slew in slews])
    assert tables["svt", "rise"] == pytest.approx([30.0 * slew for slew in slews])
    assert tables["svt", "fall"] == pytest.approx([900.0 * slew for slew in slews])


def unseen_table(errors):
    """A plane table whose unseen points read high by the given fractions, in order"""
    table_grid = grid.Grid([0.1, 0.2, 0.3, 0.4], [0.01, 0.02])
    plane = lambda s, l: 0.5 + s + 10.0 * l
    for s, l in table_grid.points():
        table_grid.measured[grid.key(s, l)] = (plane(s, l), plane(s, l))
    points = table_grid.unseen()
    assert len(points) == len(errors)
    for (s, l), error in zip(points, errors):
        table_grid.measured[grid.key(s, l)] = (plane(s, l) / (1.0 + error), plane(s, l))
    arc = decks.Arc("A", "Y", (), "negative_unate")
    return characterise.Table("INV", "baseline", "sky130_fd_sc_hd__inv_1", arc, "rise", 1.8, 25, table_grid, "ok")


@pytest.mark.parametrize("errors, status", [
    ((0.0499, 0.0, 0.0), "ok"),
    ((0.0501, 0.0, 0.0), "miss"),
    ((0.04, 0.0, 0.06), "miss"),
    ((0.06, 0.0, 0.04), "miss"),
])
def test_unseen_points_judged_against_the_arc_bound(kit, errors, status):
    # delays near 1 ns, so 5 % is far above the 2 ps that would otherwise pass
    run = Recorder(kit)
    table = unseen_table(errors)
    run.judge_unseen(table)
    assert table.status == status
    _, _, relative, _ = table.unseen
    assert relative == pytest.approx(100 * max(errors), rel=1e-6)
    if status == "miss":
        assert f"{100 * max(errors):.2f} %" in table.note


class Failing(Recorder):
    """Every arc deck comes back as a run that failed twice in the pool"""

    def run(self, deck_list):
        self.decks_run += 1
        error = "ngspice exit status -9\nCircuit: * bisdat arc\nReference value :  1.2e-10\nKilled"
        return [Result("x", "k", {}, [], False, error, None) for _ in self.owners]


def test_a_run_error_goes_through_the_longer_runs_and_fails_with_its_log_tail(kit):
    run = Failing(kit)
    tables = inverter_tables(run)
    run.measure(tables)
    assert run.decks_run == characterise.RETRIES + 1
    for table in tables:
        assert table.status == "fail"
        assert table.note.startswith("ngspice run failed after 3 longer and finer runs: ngspice exit status -9")
        assert table.note.endswith("Killed")


class Chain(characterise.Run):
    """Answers every fanout-of-four deck with the given result"""

    def __init__(self, kit, build, answer):
        super().__init__(Config(cells=["INV", "NAND2"], variants=["baseline"], supplies=[1.8, 0.6]), kit, build, 1, False)
        self.answer = answer
        self.decks_run = 0

    def run(self, deck_list):
        self.decks_run += len(deck_list)
        return [self.answer(deck) if callable(self.answer) else self.answer for deck in deck_list]


@pytest.mark.parametrize("answer, attempts, words", [
    (Result("fo4", "k", {"fall": 1e-10}, ["rise"], False, None, None), characterise.FO4_RETRIES + 1,
     "fanout-of-four output never settled (['rise'] not measured) after 12 doublings of the transient"),
    (Result("fo4", "k", {}, [], False, "ngspice exit status -9\nKilled", None), characterise.RETRIES + 1,
     "fanout-of-four run failed 4 times: ngspice exit status -9 | Killed"),
])
def test_a_fanout_of_four_that_fails_leaves_its_variant_out(kit, tmp_path, answer, attempts, words):
    run = Chain(kit, tmp_path, answer)
    run.scale_slews()
    assert run.decks_run == 2 * attempts and run.ratios == {}
    assert run.make_tables() == []
    models, misses = run.models([], {})
    assert models == {1.8: {}, 0.6: {}}
    assert [(name, corner) for name, corner, _ in misses] == [
        ("sky130_fd_sc_hd__inv_1", "tt_025C_1v80"), ("sky130_fd_sc_hd__nand2_1", "tt_025C_1v80"),
        ("sky130_fd_sc_hd__inv_1", "tt_025C_0v60"), ("sky130_fd_sc_hd__nand2_1", "tt_025C_0v60")]
    assert misses[0][2] == words and misses[2][2] == words


def test_a_fanout_of_four_that_fails_at_the_nominal_supply_leaves_every_supply_out(kit, tmp_path):
    def answer(deck):
        if "at 1.800 V" in deck.text.splitlines()[0]:
            return Result("fo4", "k", {}, [], False, "ngspice exit status -9\nKilled", None)
        return Result("fo4", "k", {"rise": 2e-9, "fall": 1e-9}, [], False, None, None)

    run = Chain(kit, tmp_path, answer)
    run.scale_slews()
    assert run.fo4 == {("baseline", 0.6): {"rise": pytest.approx(2.0), "fall": pytest.approx(1.0)}}
    _, misses = run.models([], {})
    assert misses[2] == ("sky130_fd_sc_hd__inv_1", "tt_025C_0v60", "no slew scale, because at the nominal "
                         "supply the fanout-of-four run failed 4 times: ngspice exit status -9 | Killed")
