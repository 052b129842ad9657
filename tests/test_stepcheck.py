"""Time step check at table corners, on answers from formulas"""

import math

import pytest

from bisdat import characterise, decks, flow, grid
from bisdat.characterise import arcs, stepcheck
from bisdat.config import Config
from bisdat.kit import load_kit
from fakespice import Spice, SpiceRun, arc_points, plane_delay, plane_slew

INV = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


class Drifting:
    """Answers that move by a set amount once a point is measured a second time, as a finer step
    would move them"""

    def __init__(self, delay_shift=0.0, slew_shift=0.0, delay=plane_delay, slew=plane_slew, drop_second=False):
        self.seen = set()
        self.delay_shift = delay_shift
        self.slew_shift = slew_shift
        self.base_delay = delay
        self.base_slew = slew
        self.drop_second = drop_second
        self.second = set()

    def delay(self, edge, slew, load):
        point = (edge, round(slew, 18), round(load, 21))
        if point in self.seen:
            self.second.add(point)
            if self.drop_second:
                return None
            return self.delay_shift(self.base_delay(edge, slew, load))
        return self.base_delay(edge, slew, load)

    def slew(self, edge, slew, load, step):
        point = (edge, round(slew, 18), round(load, 21))
        value = self.base_slew(edge, slew, load)
        if point in self.second:
            return self.slew_shift(value)
        self.seen.add(point)
        return value


def inverter_run(kit, tmp_path, drifting):
    run = SpiceRun(Config(cells=["INV"], variants=["baseline"], supplies=[1.8]), kit, tmp_path, 1, False)
    run.spice = Spice(delay=drifting.delay, slew=drifting.slew)
    run.write_netlists()
    run.fo4 = {("baseline", 1.8): {"rise": 0.05, "fall": 0.04}}
    run.ratios = {("baseline", 1.8): {"rise": 1.0, "fall": 1.0}}
    return run


def measured_tables(run, slews=(0.01, 0.02, 0.1), loads=(0.001, 0.005, 0.01)):
    arc = decks.Arc("A", "Y", (), "negative_unate")
    tables = [arcs.Table("INV", "baseline", INV, arc, edge, 1.8, 25, grid.Grid(list(slews), list(loads)))
              for edge in ("rise", "fall")]
    arcs.measure(run, tables)
    for table in tables:
        table.status = "ok"
    return tables


def unchanged(value):
    return value


def by_factor(factor):
    return lambda value: value * factor


def by_amount(amount):
    return lambda value: value + amount


def test_finer_decks_hold_only_the_checked_points_at_a_quarter_of_the_recorded_step(kit, tmp_path):
    drifting = Drifting(unchanged, unchanged)
    run = inverter_run(kit, tmp_path, drifting)
    tables = measured_tables(run)
    before = len(run.spice.decks)
    comparisons, misses = stepcheck.check_steps(run, tables)
    finer = run.spice.decks[before:]
    points = [point for deck in finer for point in arc_points(deck.text)[0]]
    checked = {table.edge: stepcheck.checked_points(run, table) for table in tables}
    print(f"{len(finer)} finer decks with {len(points)} copies, {len(comparisons)} values compared, "
          f"checked points {checked}")
    assert len(points) == sum(len(found) for found in checked.values()) and not misses
    assert len(comparisons) == 2 * len(points)

    # every copy sits at a checked point, the corners among them, and runs at a quarter of its
    # recorded step or less
    for found in checked.values():
        assert set(stepcheck.corners(tables[0])) <= set(found)
    for deck in finer:
        copies, step, _ = arc_points(deck.text)
        for _, edge, slew, load, _, _ in copies:
            point = grid.key(slew * 1e9, load * 1e12)
            assert point in {grid.key(s, l) for s, l in checked[edge]}
            table = next(table for table in tables if table.edge == edge)
            assert step <= table.steps[point] * 1e-9 / 4 * (1 + 1e-5)


@pytest.mark.parametrize("fewer", [(0.02, 0.005), (0.02, 0.001)])
def test_the_points_with_the_fewest_steps_are_found_in_either_order(kit, tmp_path, fewer):
    run = inverter_run(kit, tmp_path, Drifting(unchanged, unchanged))
    table = measured_tables(run)[0]
    other = (0.02, 0.001) if fewer == (0.02, 0.005) else (0.02, 0.005)

    # across the ramp: 3 steps against 4
    ramp = 0.02 / 0.6
    table.steps[grid.key(*fewer)] = ramp / 3
    table.steps[grid.key(*other)] = ramp / 4
    assert stepcheck.fewest_ramp_steps(run, table) == fewer

    # across the output edge: 5 steps against 6
    table.steps[grid.key(*fewer)] = table.grid.measured[grid.key(*fewer)][1] / 5
    table.steps[grid.key(*other)] = table.grid.measured[grid.key(*other)][1] / 6
    assert stepcheck.fewest_edge_steps(table) == fewer
    found = stepcheck.checked_points(run, table)
    print(f"{fewer} has the fewest steps: checked {found}")
    assert len(found) <= 6 and grid.key(*fewer) in {grid.key(*point) for point in found}


def test_a_point_without_a_recorded_step_is_an_error(kit, tmp_path):
    run = inverter_run(kit, tmp_path, Drifting(unchanged, unchanged))
    table = measured_tables(run)[0]
    table.steps.pop(grid.key(0.02, 0.005))
    with pytest.raises(ValueError, match="no time step recorded"):
        stepcheck.fewest_edge_steps(table)


def test_an_interior_point_that_moves_alone_fails_the_check(kit, tmp_path):
    # the point at 0.02 ns and 0.005 pF has the fewest steps across its ramp, and only its slew
    # moves when it is measured again
    interior = ("rise", 0.02e-9, 0.005e-12)

    drifting = Drifting(unchanged, unchanged)
    base_slew = drifting.slew

    def slew(edge, slew_in, load, step):
        value = base_slew(edge, slew_in, load, step)
        point = (edge, round(slew_in, 18), round(load, 21))
        if point in drifting.second and math.isclose(slew_in, interior[1]) and math.isclose(load, interior[2]):
            return value * 1.01
        return value

    run = inverter_run(kit, tmp_path, drifting)
    run.spice = Spice(delay=drifting.delay, slew=slew)
    tables = measured_tables(run)
    rise = next(table for table in tables if table.edge == "rise")
    rise.steps[grid.key(0.02, 0.005)] = 0.02 / 0.6 / 3
    comparisons, misses = stepcheck.check_steps(run, tables)
    print(f"{len(misses)} of {len(comparisons)} missed: {[stepcheck.miss_line(run, miss) for miss in misses]}")
    assert [(miss.table.edge, miss.slew, miss.load, miss.kind) for miss in misses] == [("rise", 0.02, 0.005, "slew")]


@pytest.mark.parametrize("factor, missed", [(1.0049, False), (1.0051, True)])
def test_a_relative_difference_just_inside_and_just_past_half_a_percent(kit, tmp_path, factor, missed):
    # plane slews of 260 ps and more at these loads, so 0.5 % of them is past 0.2 ps
    run = inverter_run(kit, tmp_path, Drifting(unchanged, by_factor(1 / factor)))
    tables = measured_tables(run, loads=(0.03, 0.05))
    comparisons, misses = stepcheck.check_steps(run, tables)
    worst = stepcheck.worst(comparisons, run.time(stepcheck.STEP_PS * 1e-12))
    absolute, relative = grid.error(worst.coarse, worst.fine)
    print(f"slews moved by a factor of {factor}: worst {relative:.4f} % ({absolute * 1e3:.3f} ps), "
          f"{len(misses)} missed")
    assert absolute * 1e3 > 0.2
    assert bool(misses) is missed
    assert all(miss.kind == "slew" for miss in misses)


@pytest.mark.parametrize("shift, missed", [(0.19e-3, False), (0.21e-3, True)])
def test_an_absolute_difference_just_inside_and_just_past_a_fifth_of_a_picosecond(kit, tmp_path, shift, missed):
    # delays of about 10 ps, so 0.2 ps is about 2 %, past the percent bound either way
    run = inverter_run(kit, tmp_path, Drifting(by_amount(-shift * 1e-9), unchanged,
                                               delay=lambda edge, slew, load: 10e-12))
    tables = measured_tables(run)
    comparisons, misses = stepcheck.check_steps(run, tables)
    print(f"delays moved by {shift * 1e3:.2f} ps: {len(misses)} of {len(comparisons)} missed")
    assert bool(misses) is missed
    assert all(miss.kind == "delay" for miss in misses)


def make(kind, coarse, fine):
    arc = decks.Arc("A", "Y", (), "negative_unate")
    table = arcs.Table("INV", "baseline", INV, arc, "rise", 1.8, 25, grid.Grid([0.01, 0.1], [0.001, 0.01]))
    return stepcheck.Comparison(table, 0.01, 0.001, kind, coarse, fine, 0.001)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_of_two_differences_in_either_order(order):
    slew = make("slew", 1.000, 1.010)
    delay = make("delay", 1.000, 1.020)
    pair = [slew, delay] if order == 0 else [delay, slew]
    found = stepcheck.worst(pair, 0.0002)
    print(f"order {order}: worst is the {found.kind}")
    assert found is delay


def test_a_value_the_finer_run_did_not_measure_misses(kit, tmp_path):
    drifting = Drifting(unchanged, unchanged, drop_second=True)
    run = inverter_run(kit, tmp_path, drifting)
    tables = measured_tables(run)
    comparisons, misses = stepcheck.check_steps(run, tables)
    print(f"{len(misses)} of {len(comparisons)} values missed")
    assert len(misses) == len(comparisons) == 16
    assert all(miss.fine is None and math.isinf(miss.excess(1.0)) for miss in misses)
    assert "not measured" in stepcheck.miss_line(run, misses[0])


def test_a_garbled_value_misses():
    assert math.isinf(make("delay", 1.0, float("nan")).excess(1.0))
    assert math.isinf(make("delay", float("inf"), 1.0).excess(1.0))


def test_a_table_without_recorded_steps_is_an_error(kit, tmp_path):
    run = inverter_run(kit, tmp_path, Drifting(unchanged, unchanged))
    tables = measured_tables(run)
    tables[1].steps.pop(grid.key(0.1, 0.01))
    with pytest.raises(ValueError, match="no time step recorded"):
        stepcheck.check_steps(run, tables)


class DriftingRun(SpiceRun):
    """The real stages on answers whose slews move by 1 % when a point is measured again"""

    drifting = None

    def run(self, deck_list, stage="ngspice", supplies=(), largest=0):
        if self.spice is None or self.spice.delay.__self__ is not DriftingRun.drifting:
            self.spice = Spice(delay=DriftingRun.drifting.delay, slew=DriftingRun.drifting.slew)
        return super().run(deck_list, stage, supplies, largest)


@pytest.mark.parametrize("factor, status", [(1.0, 0), (1.01, 1)])
def test_a_run_with_the_check_fails_when_a_corner_moves(tmp_path, monkeypatch, capsys, factor, status):
    DriftingRun.drifting = Drifting(unchanged, by_factor(factor))
    monkeypatch.setattr(flow, "Run", DriftingRun)
    config = tmp_path / "one.toml"
    config.write_text('cells = ["INV"]\nvariants = ["baseline"]\nsupplies = [1.8]\n')
    build = tmp_path / "build"
    assert flow.run(config, build, 1, False, check_step=True) == status
    report = (build / "report" / "step-check.md").read_text()
    printed = capsys.readouterr().out
    print(report)
    assert " values at " in report and " points of 2 tables compared" in report
    if status:
        assert "bisdat: step check failed" in printed and "## Missed" in report
    else:
        assert "bisdat: step check passed" in printed and "0 missed" in report
    # the Liberty is written either way
    assert (build / "lib" / "bisdat_tt_025C_1v80.lib").exists()


def test_a_run_with_no_table_written_fails_the_check(tmp_path, monkeypatch, capsys):
    DriftingRun.drifting = Drifting(unchanged, unchanged, delay=lambda edge, slew, load: None)
    monkeypatch.setattr(flow, "Run", DriftingRun)
    config = tmp_path / "one.toml"
    config.write_text('cells = ["INV"]\nvariants = ["baseline"]\nsupplies = [1.8]\n')
    assert flow.run(config, tmp_path / "build", 1, False, check_step=True) == 1
    assert "no point was compared, and the check fails" in (tmp_path / "build" / "report" / "step-check.md").read_text()
