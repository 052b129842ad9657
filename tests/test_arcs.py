"""Arc tables: batching, measurement, refinement and unseen points, on answers from formulas"""

import dataclasses
import math
import random

import pytest
from liberty.parser import parse_liberty

from bisdat import characterise, decks, grid, liberty
from bisdat.characterise import arcs, models, pins
from bisdat.config import Config
from bisdat.kit import load_kit
from fakespice import SpiceRun, Spice, arc_points, plane_slew

INV = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


def inverter_run(kit, tmp_path, spice, fo4=None):
    """An INV run at 1.8 V whose fanout-of-four inverter has the given slews in ns"""
    run = SpiceRun(Config(cells=["INV"], variants=["baseline"], supplies=[1.8]), kit, tmp_path, 1, False)
    run.spice = spice
    run.write_netlists()
    run.fo4 = {("baseline", 1.8): fo4 or {"rise": 0.05, "fall": 0.04}}
    run.ratios = {("baseline", 1.8): {"rise": 1.0, "fall": 1.0}}
    return run


def inverter_tables(slews=(0.01, 0.1), loads=(0.001, 0.01)):
    arc = decks.Arc("A", "Y", (), "negative_unate")
    return [arcs.Table("INV", "baseline", INV, arc, edge, 1.8, 25, grid.Grid(list(slews), list(loads)))
            for edge in ("rise", "fall")]


# batching

def test_decks_hold_copies_of_alike_step_and_length(kit, tmp_path):
    # output slews that grow with the input ramp, as every measured one does, so that no copy
    # runs again
    spice = Spice(slew=lambda edge, slew, load, step: plane_slew(edge, slew, load) + 0.05 * slew / 0.6)
    run = inverter_run(kit, tmp_path, spice)
    tables = arcs.make_tables(run)
    print(f"{len(tables)} tables of {len(tables[0].grid.points())} points on the kit's INV index")
    arcs.measure(run, tables)
    copies = [arc_points(deck.text)[0] for deck in spice.decks]
    print(f"{len(copies)} decks of {[len(points) for points in copies]} copies")

    # every grid point and centre of both edges once
    order = [(edge, slew * 1e9, load * 1e12) for points in copies for _, edge, slew, load, _, _ in points]
    assert len(order) == len(set(order)) == 2 * (49 + 36)
    assert all(not table.grid.missing() for table in tables) and run.rounds == 1

    # within a deck, steps and lengths lie within a factor of two, and the deck takes its
    # fastest copy's step
    for deck, points in zip(spice.decks, copies):
        own = [(edge, slew * 1e9, load * 1e12) for _, edge, slew, load, _, _ in points]
        steps = [arcs.copy_step(run, "baseline", 1.8, point) for point in own]
        lengths = [arcs.copy_length(run, "baseline", 1.8, point) for point in own]
        assert max(steps) < 2 * min(steps) and max(lengths) < 2 * min(lengths)
        assert arc_points(deck.text)[1] == pytest.approx(min(steps) * 1e-9, rel=1e-5)


def test_a_deck_holds_at_most_150_copies():
    points = [("rise", 0.01 + k * 1e-6, 0.001) for k in range(320)]
    found = arcs.chunks(points, lambda point: 1.0, lambda point: 1.0)
    assert [len(chunk) for chunk in found] == [150, 150, 20]
    assert [point for chunk in found for point in chunk] == sorted(points, key=lambda point: point[1])


def test_step_and_stop_by_hand(kit, tmp_path):
    # fanout-of-four slews 0.05 ns rise and 0.04 ns fall; the 0.01 ns slew ramps for 0.01 / 0.6 ns
    # and the 0.1 ns slew for 0.1 / 0.6 ns
    cases = [
        # loads 0.001 to 0.01 pF. At 0.01 ns and 0.001 pF the output edge sets the step,
        # 0.04 ns x (0.001 + 0.0005) / 0.025 / 16, and the settling time is the floor, 4 x 0.05 ns.
        # At 0.01 ns and 0.01 pF the ramp sets it, 0.01 / 0.6 ns / 16 against 0.04 ns x
        # (0.01 + 0.0005) / 0.025 / 16, and the settling time is 0.05 ns x (0.01 + 0.001) / 0.0017
        # after the 0.1 ns ramp
        ((0.001, 0.01), [".tran 1.5e-13 2.66667e-10", ".tran 1.04167e-12 5.40196e-10"]),
        # loads 0.02 to 0.2 pF: the 0.01 ns ramp sets the step, 0.01 / 0.6 ns / 16, and the settling
        # time is 0.05 ns x (0.02 + 0.001) / 0.0017 or 0.05 ns x (0.2 + 0.001) / 0.0017
        ((0.02, 0.2), [".tran 1.04167e-12 6.84314e-10", ".tran 1.04167e-12 5.97843e-09"]),
    ]
    for loads, lines in cases:
        spice = Spice()
        run = inverter_run(kit, tmp_path, spice)
        arcs.measure(run, inverter_tables(loads=loads))
        found = [deck.text.splitlines()[-2] for deck in spice.decks]
        print(f"loads {loads} pF: {found}")
        assert all(line in found for line in lines)


def test_settling_time_has_a_floor_of_four_slowest_slews(kit, tmp_path):
    run = inverter_run(kit, tmp_path, Spice())
    # 0.0055 pF with its own 0.001 pF is 3.82 units of 0.0017 pF, below the floor
    assert arcs.settle(run, "baseline", 1.8, [0.0055]) == pytest.approx(4 * 0.05)
    assert arcs.settle(run, "baseline", 1.8, [0.0060]) == pytest.approx(0.05 * 0.007 / 0.0017)


def test_a_monte_carlo_spread_divides_the_step(kit, tmp_path):
    run = inverter_run(kit, tmp_path, Spice())
    point = ("rise", 0.01, 0.001)
    nominal = arcs.copy_step(run, "baseline", 1.8, point)
    assert arcs.copy_step(run, "baseline", 1.8, point, spread=3.0) == pytest.approx(nominal / 3)


def test_an_unsettled_copy_runs_again_twice_as_long_at_the_same_step(kit, tmp_path):
    # a 0.3 ns delay at 0.01 ns and 0.001 pF ends after the first stop of 0.267 ns and before the
    # second of 0.467 ns, with the settling time doubled
    spice = Spice(delay=lambda edge, slew, load: 0.3e-9)
    run = inverter_run(kit, tmp_path, spice)
    tables = inverter_tables()
    arcs.measure(run, tables)
    found = [deck.text.splitlines()[-2] for deck in spice.decks]
    print(f"{run.rounds} rounds: {found}")
    assert run.rounds == 2
    assert ".tran 1.5e-13 2.66667e-10" in found and ".tran 1.5e-13 4.66667e-10" in found
    assert all(table.status == "open" and not table.grid.missing() for table in tables)
    assert tables[0].grid.measured[grid.key(0.01, 0.001)][0] == pytest.approx(0.3)


# measurement

def test_every_point_measured_converts_to_ns(kit, tmp_path):
    run = inverter_run(kit, tmp_path, Spice())
    tables = inverter_tables()
    arcs.measure(run, tables)
    assert all(table.status == "open" for table in tables)
    delay, slew = tables[0].grid.measured[grid.key(0.1, 0.01)]
    print(f"0.1 ns, 0.01 pF: delay {delay:.4f} ns, slew {slew:.4f} ns")
    assert delay == pytest.approx(0.01 + 0.02 + 0.05)
    assert slew == pytest.approx(0.02 + 0.08)


@pytest.mark.parametrize("steps, rounds, status", [(10.1, 1, "open"), (9.9, characterise.RETRIES + 1, "fail")])
def test_an_edge_of_fewer_than_ten_steps_is_not_kept(kit, tmp_path, steps, rounds, status):
    spice = Spice(slew=lambda edge, slew, load, step: steps * step)
    run = inverter_run(kit, tmp_path, spice)
    tables = inverter_tables()
    arcs.measure(run, tables)
    print(f"output edges of {steps} steps: {[table.status for table in tables]} after {run.rounds} rounds")
    assert run.rounds == rounds
    assert [table.status for table in tables] == [status, status]
    if status == "open":
        # a 0.15 ps step at 0.001 pF
        assert tables[0].grid.measured[grid.key(0.01, 0.001)][1] == pytest.approx(steps * 1.5e-4)
    else:
        # each run again takes a step of the measured edge over 16, so the fake edge of 9.9 steps
        # never reaches ten, and the copy at 0.01 ns and 0.001 pF runs finer each round
        steps_seen = [arc_points(deck.text)[1] for deck in spice.decks
                      if any(math.isclose(slew, 1e-11) and math.isclose(load, 1e-15)
                             for _, _, slew, load, _, _ in arc_points(deck.text)[0])]
        print(f"steps of the copy at 0.01 ns and 0.001 pF: {steps_seen}")
        assert len(steps_seen) == characterise.RETRIES + 1
        assert all(later < 0.7 * earlier for earlier, later in zip(steps_seen, steps_seen[1:]))
        assert "did not settle or resolve after 3 longer or finer runs" in tables[0].note


def test_a_point_that_never_settles_fails_its_table_only(kit, tmp_path):
    def delay(edge, slew, load):
        if edge == "fall" and math.isclose(slew, 0.1e-9) and math.isclose(load, 0.01e-12):
            return None
        return 1e-11

    run = inverter_run(kit, tmp_path, Spice(delay=delay))
    tables = inverter_tables()
    arcs.measure(run, tables)
    print(f"statuses {[table.status for table in tables]}: {tables[1].note}")
    assert [table.status for table in tables] == ["open", "fail"]
    assert run.rounds == characterise.RETRIES + 1
    assert tables[1].note.startswith("1 points did not settle or resolve")
    assert tables[1].label == f"{INV}/A->Y/rise/tt_025C_1v80"


def test_a_run_error_goes_through_the_longer_runs_and_fails_with_its_log_tail(kit, tmp_path):
    error = "ngspice exit status -9\nCircuit: * bisdat arc\nReference value :  1.2e-10\nKilled"
    run = inverter_run(kit, tmp_path, Spice(error=lambda deck: error))
    tables = inverter_tables()
    arcs.measure(run, tables)
    print(tables[0].note)
    assert run.rounds == characterise.RETRIES + 1
    for table in tables:
        assert table.status == "fail"
        assert table.note.startswith("ngspice run failed after 3 longer and finer runs: ngspice exit status -9")
        assert table.note.endswith("Killed")


def test_a_slew_derate_of_one_half_through_deck_measurement_and_writer(kit, tmp_path):
    header = dataclasses.replace(kit.header, slew_derate_from_library=0.5)
    half = dataclasses.replace(kit, header=header)
    spice = Spice(slew=lambda edge, slew, load, step: 30e-12)
    run = inverter_run(half, tmp_path, spice)

    # the 0.1 ns index slew is 0.05 ns from 20 % to 80 %, a ramp of 0.05 / 0.6 ns from 0.05 ns
    tables = inverter_tables()
    arcs.measure(run, tables)
    ramps = [line.split(" 0 ", 1)[1] for deck in spice.decks for line in deck.text.splitlines()
             if line.startswith("vin")]
    assert "pwl(0 0 5e-11 0 1.33333e-10 1.8)" in ramps

    # 30 ps between the thresholds is 60 ps of library slew
    assert tables[0].grid.measured[grid.key(0.1, 0.01)][1] == pytest.approx(0.06)
    for table in tables:
        table.status = "ok"
    cell_models, misses = models.models(run, tables, pins.characterise_pins(run))
    assert misses == []
    path = liberty.write(tmp_path / "half.lib", "half", "tt_025C_1v80", 1.8, 25, header, kit.units,
                         list(cell_models[1.8].values()), "test")
    library = parse_liberty(path.read_text())
    [cell] = library.get_groups("cell")
    [output] = [pin for pin in cell.get_groups("pin") if pin["direction"] == "output"]
    [timing] = output.get_groups("timing")
    print(f"written: slew_derate_from_library {library['slew_derate_from_library']}")
    assert float(library["slew_derate_from_library"]) == 0.5
    for group in ("rise_transition", "fall_transition"):
        assert timing.get_groups(group)[0].get_array("values") == pytest.approx(0.06)


# refinement

def curved(edge, slew, load):
    """Delay that grows with the square of the slew, 10 ps plus 0.4 ns at a 1 ns slew"""
    return 10e-12 + 0.4e9 * slew * slew + 5e3 * load


def test_curvature_in_slew_is_refined_until_the_centres_meet_the_target(kit, tmp_path):
    run = inverter_run(kit, tmp_path, Spice(delay=curved))
    tables = arcs.characterise_arcs(run)
    for table in tables:
        excess, absolute, relative, _ = table.worst
        print(f"{table.label}: {table.status}, {len(table.grid.slews)}x{len(table.grid.loads)}, "
              f"worst centre {relative:.3f} % ({absolute:.3f} ps)")
        assert table.status == "ok" and excess <= 1.0
        assert len(table.grid.slews) > 7 and len(table.grid.loads) == 7
        assert all(grid.key(*point) in table.grid.measured for point in table.grid.unseen())
        assert table.unseen[0] <= 1.0


def test_a_kink_that_no_pass_resolves_is_a_miss(kit, tmp_path):
    # the delay turns sharply at 0.3337 ns, which no halving of the index reaches; its worst centre
    # falls 1.5 times in pass 1, far too little for the three passes left
    kink = lambda edge, slew, load: 10e-12 + 0.5 * abs(slew - 0.3337e-9) + 5e3 * load
    run = inverter_run(kit, tmp_path, Spice(delay=kink))
    tables = arcs.characterise_arcs(run)
    print(tables[0].note)
    assert [table.status for table in tables] == ["miss", "miss"]
    assert "delay between points misses half the arc bound after pass 1 of 4: " in tables[0].note
    assert "stopped early because its worst centre went from 38.5 to 25.7 times the target" in tables[0].note
    assert [len(table.history) for table in tables] == [2, 2]


def kit_slews(kit):
    return kit.table_index(INV)[0]


def written(run, tables):
    """Reasons of the tables that are left out of the Liberty"""
    _, misses = models.models(run, tables, pins.characterise_pins(run))
    return [reason for _, _, reason in misses]


def test_a_knee_that_the_next_pass_splits_is_refined_and_written(kit, tmp_path):
    # the delay turns at a quarter of the kit's fourth slew interval: the centre of that interval
    # and the centre of its lower half both miss by 2 ps, the first index misses the knee itself
    # by 3 ps, and the next halving puts an index value on the knee
    slews = kit_slews(kit)
    knee = slews[3] + 0.25 * (slews[4] - slews[3])
    delay = lambda edge, slew, load: (0.01 + 0.05 * abs(slew * 1e9 - knee)) * 1e-9 + 5e3 * load
    run = inverter_run(kit, tmp_path, Spice(delay=delay))
    tables = arcs.characterise_arcs(run)
    for table in tables:
        print(f"{table.label}: {table.status}, {len(table.grid.slews)}x{len(table.grid.loads)}, worst centres "
              f"{[round(m, 3) for m in table.history]} times the target")
        assert table.status == "ok" and not table.stopped
        assert table.history == [pytest.approx(3.0, rel=2e-3), pytest.approx(2.0, rel=2e-3)]
        assert grid.key(knee, table.grid.loads[0]) in {grid.key(s, table.grid.loads[0]) for s in table.grid.slews}
        assert table.worst[0] <= 1.0 and table.unseen[0] <= 1.0
    assert written(run, tables) == []


def stepped(slews, fraction, height):
    """Delay in s that steps up by height ns at a fraction of the fourth slew interval"""
    edge_at = slews[3] + fraction * (slews[4] - slews[3])
    return lambda edge, slew, load: (0.01 + (height if slew * 1e9 > edge_at else 0.0)) * 1e-9 + 5e3 * load


def test_a_step_that_halving_cannot_resolve_stops_after_pass_1(kit, tmp_path):
    # a 5 ps step leaves a 2.5 ps miss at every centre beside it, whatever the interval
    run = inverter_run(kit, tmp_path, Spice(delay=stepped(kit_slews(kit), 0.3, 0.005)))
    tables = arcs.characterise_arcs(run)
    print(tables[0].note)
    for table in tables:
        assert table.status == "miss" and table.unseen is None
        assert (len(table.grid.slews), len(table.grid.loads)) == (8, 7)
        assert table.history == [pytest.approx(2.5), pytest.approx(2.5)]
        assert table.note.startswith("delay between points misses half the arc bound after pass 1 of 4: 11.24 % "
                                     "(2.50 ps) at slew 0.1624 ns, load 0.00245 pF, stopped early because ")
        assert table.note.endswith("went from 2.5 to 2.5 times the target in pass 1, a drop of 1, so it "
                                   "did not fall")
    assert len(written(run, tables)) == 2


def test_a_kink_whose_miss_falls_slowly_at_first_is_refined_and_written(kit, tmp_path):
    # a slope change of 0.04 at 0.3 of the last slew interval: the worst centre goes 11.9, 6.8,
    # 2.6 and 1.7 times the target over the passes and meets it after pass 4, so a drop of 1.75 in
    # pass 1 must not stop it
    kink = lambda edge, slew, load: 10e-12 + 0.04 * abs(slew - 0.9055e-9) + 5e3 * load
    slew_out = lambda edge, slew, load, step: plane_slew(edge, slew, load) + 0.05 * slew / 0.6
    run = inverter_run(kit, tmp_path, Spice(delay=kink, slew=slew_out))
    tables = arcs.characterise_arcs(run)
    for table in tables:
        print(f"{table.label}: {table.status}, worst centres {[round(m, 2) for m in table.history]} {table.note}")
    assert [table.status for table in tables] == ["ok", "ok"]
    assert max(len(table.history) for table in tables) >= 3


def noisy(seed, amplitude):
    """Delay in s with a fixed pseudo-random error of up to amplitude ns at each point"""

    def delay(edge, slew, load):
        draw = random.Random(f"{seed} {slew:.6e} {load:.6e}").random()
        return (0.01 + amplitude * (2.0 * draw - 1.0)) * 1e-9 + 5e3 * load

    return delay


def test_a_miss_that_rose_in_pass_1_stops_there(kit, tmp_path):
    # noise of up to 2 ps at every point, which no pass removes; with seed 2 the worst centre rises
    run = inverter_run(kit, tmp_path, Spice(delay=noisy(2, 0.002)))
    tables = arcs.characterise_arcs(run)
    print(tables[0].note)
    for table in tables:
        earlier, last = table.history
        assert table.status == "miss" and last > earlier > 1.0
        assert "after pass 1 of 4: " in table.note
        assert f"went from {earlier:.3g} to {last:.3g} times the target in pass 1, a drop of 0.883" in table.note


def test_a_table_that_falls_fast_enough_is_refined_to_the_last_pass_and_left_out_there(kit, tmp_path):
    # a parabola about the middle of the kit's fifth slew interval, whose worst centre falls 2.2
    # to 2.8 times in each of passes 1 to 3, and a 3 ps step in that interval that leaves 1.37 ps
    # after pass 4
    slews = kit_slews(kit)
    middle = 0.5 * (slews[4] + slews[5])
    edge_at = slews[4] + 0.45 * (slews[5] - slews[4])

    def delay(edge, slew, load):
        s = slew * 1e9
        return ((s - middle) ** 2 + (0.003 if s > edge_at else 0.0)) * 1e-9 + 5e3 * load

    run = inverter_run(kit, tmp_path, Spice(delay=delay))
    tables = arcs.characterise_arcs(run)
    print(f"worst centres {[round(m, 2) for m in tables[0].history]}: {tables[0].note}")
    for table in tables:
        assert table.status == "miss" and not table.stopped
        assert [round(m, 1) for m in table.history] == [32.8, 14.7, 5.3, 2.0, 1.4]
        assert table.note == ("delay between points misses half the arc bound after 4 passes: 3.81 % (1.37 ps) "
                              "at slew 0.455 ns, load 0.006543 pF")


def sign_change_run(kit, tmp_path, ratio):
    """An INV at 1.8 V whose index slews are the kit's times ratio, with a delay in ns of
    ratio (0.002 - 0.1 s / ratio + sqrt(l s / ratio)) for s in ns and l in pF: negative at large
    slews and small loads, and zero along a line across the table, as the svt rise tables at
    0.60 V and 125 C are"""

    def delay(edge, slew, load):
        s, l = slew * 1e9, load * 1e12
        return ratio * (0.002 - 0.1 * s / ratio + math.sqrt(s / ratio * l)) * 1e-9

    spice = Spice(delay=delay, slew=lambda edge, s, l, step: ratio * 20e-12 + 8e3 * l)
    run = inverter_run(kit, tmp_path, spice, fo4={"rise": 0.05 * ratio, "fall": 0.04 * ratio})
    run.ratios = {("baseline", 1.8): {"rise": ratio, "fall": ratio}}
    return run


def sign_change_outcome(kit, tmp_path, ratio):
    run = sign_change_run(kit, tmp_path, ratio)
    tables = arcs.characterise_arcs(run)
    table = tables[0]
    delays = [delay for delay, _ in table.grid.measured.values()]
    excess, absolute, relative, _ = table.worst
    print(f"ratio {ratio:g}: {table.label} {table.status} after {run.rounds} rounds, {len(table.grid.slews)}x"
          f"{len(table.grid.loads)}, delays {min(delays):.3g} to {max(delays):.3g} ns, worst centre "
          f"{relative:.3f} % ({absolute:.3f} ps)")
    assert min(delays) < -0.1 * ratio / 10 and max(delays) > 0.1 * ratio / 10
    return tables, excess


def test_a_delay_that_changes_sign_inside_the_table_is_refined_until_it_meets_the_bound(kit, tmp_path):
    tables, excess = sign_change_outcome(kit, tmp_path, 10.0)
    assert [t.status for t in tables] == ["ok", "ok"] and excess <= 1.0 and tables[0].unseen[0] <= 1.0


def test_a_delay_that_changes_sign_is_not_stopped_by_a_worse_centre_in_pass_1(kit, tmp_path):
    # pass 1 finds a miss of 15.2 times the target at a new centre, where pass 0 saw 10.6 at worst
    # on its own centres. The pass 0 table misses the new centres by up to 41.1 times, so the drop
    # is judged from there, and the table meets the target in pass 4.
    run = sign_change_run(kit, tmp_path, 10.0)
    tables = arcs.characterise_arcs(run)
    for table in tables:
        print(f"{table.label}: {table.status}, worst centres {[round(m, 2) for m in table.history]}")
        assert table.status == "ok" and not table.stopped
        assert [round(m, 1) for m in table.history] == [41.1, 15.2, 5.6, 2.0]
    assert written(run, tables) == []

    # judged on the pass 0 centres alone, the table would have stopped after pass 1
    assert grid.stop_early([10.55, 15.15], grid.PASSES)


@pytest.mark.xfail(strict=True, reason="listed miss (R31): along the line of zero delay only the 1 ps target "
                   "applies, and four passes would leave this table about 4.7 ps off, so it stops after pass 1; "
                   "it needs about six")
def test_a_delay_that_changes_sign_at_the_time_scale_of_125_c_meets_the_bound(kit, tmp_path):
    tables, excess = sign_change_outcome(kit, tmp_path, 87.0)
    assert [t.status for t in tables] == ["ok", "ok"] and excess <= 1.0


# unseen points

def unseen_table(offsets, plane=lambda s, l: 0.5 + s + 10.0 * l, relative=True, slew_offsets=None):
    """A plane table whose unseen points read high by the given fractions, or by the given
    amounts in ns, in order: delay by offsets and slew by slew_offsets"""
    table_grid = grid.Grid([0.1, 0.2, 0.3, 0.4], [0.01, 0.02])
    for s, l in table_grid.points():
        table_grid.measured[grid.key(s, l)] = (plane(s, l), plane(s, l))
    points = table_grid.unseen()
    slew_offsets = slew_offsets or [0.0] * len(offsets)
    assert len(points) == len(offsets) == len(slew_offsets)

    def reading(s, l, offset):
        return plane(s, l) / (1.0 + offset) if relative else plane(s, l) - offset

    for (s, l), offset, slew_offset in zip(points, offsets, slew_offsets):
        table_grid.measured[grid.key(s, l)] = (reading(s, l, offset), reading(s, l, slew_offset))
    arc = decks.Arc("A", "Y", (), "negative_unate")
    return arcs.Table("INV", "baseline", INV, arc, "rise", 1.8, 25, table_grid, "ok")


@pytest.mark.parametrize("errors, status", [
    ((0.0499, 0.0, 0.0), "ok"),
    ((0.0501, 0.0, 0.0), "miss"),
    ((0.04, 0.0, 0.06), "miss"),
    ((0.06, 0.0, 0.04), "miss"),
])
def test_unseen_points_judged_against_5_percent(kit, tmp_path, errors, status):
    # delays near 1 ns, so 5 % is far above the 2 ps that would otherwise pass
    run = inverter_run(kit, tmp_path, Spice())
    table = unseen_table(errors)
    arcs.judge_unseen(run, table)
    print(f"unseen errors {errors}: {table.status}")
    assert table.status == status
    _, _, relative, _ = table.unseen
    assert relative == pytest.approx(100 * max(errors), rel=1e-6)
    if status == "miss":
        assert f"{100 * max(errors):.2f} %" in table.note


@pytest.mark.parametrize("offsets, status", [
    ((0.00199, 0.0, 0.0), "ok"),
    ((0.00201, 0.0, 0.0), "miss"),
    ((0.0015, 0.0, 0.0025), "miss"),
    ((0.0025, 0.0, 0.0015), "miss"),
])
def test_unseen_points_judged_against_2_ps(kit, tmp_path, offsets, status):
    # delays near 10 ps, so 2 ps is far above 5 %
    run = inverter_run(kit, tmp_path, Spice())
    table = unseen_table(offsets, lambda s, l: 0.005 + 0.01 * s + 0.1 * l, relative=False)
    arcs.judge_unseen(run, table)
    _, absolute, relative, _ = table.unseen
    print(f"unseen offsets {offsets} ns: {table.status}, {absolute:.3f} ps, {relative:.1f} %")
    assert table.status == status
    assert absolute == pytest.approx(1000 * max(offsets), rel=1e-6)
    assert relative > 10.0


def test_a_slew_10_percent_high_at_every_unseen_point_is_left_out(kit, tmp_path):
    run = inverter_run(kit, tmp_path, Spice())
    table = unseen_table((0.0, 0.0, 0.0), slew_offsets=(0.1, 0.1, 0.1))
    arcs.judge_unseen(run, table)
    print(f"slew 10 % high: {table.status}: {table.note}")
    excess, _, relative, (_, _, kind) = table.unseen
    assert table.status == "miss" and kind == "slew"
    assert relative == pytest.approx(10.0) and excess == pytest.approx(2.0)
    assert table.note.startswith("slew at an unseen point misses the arc bound: 10.00 % ")


@pytest.mark.parametrize("delay_high, slew_high, kind", [
    ((0.0, 0.08, 0.0), (0.0, 0.06, 0.0), "delay"),
    ((0.0, 0.06, 0.0), (0.0, 0.08, 0.0), "slew"),
    ((0.0, 0.03, 0.0), (0.0, 0.04, 0.0), "slew"),
    ((0.0, 0.04, 0.0), (0.0, 0.03, 0.0), "delay"),
])
def test_unseen_delay_and_slew_at_one_point_in_either_order(kit, tmp_path, delay_high, slew_high, kind):
    run = inverter_run(kit, tmp_path, Spice())
    table = unseen_table(delay_high, slew_offsets=slew_high)
    arcs.judge_unseen(run, table)
    _, _, relative, (s, l, found) = table.unseen
    worst = 100 * max(delay_high + slew_high)
    print(f"delay {delay_high[1]:.0%} and slew {slew_high[1]:.0%} high: {found} {relative:.2f} %, {table.status}")
    assert (s, l) == table.grid.unseen()[1] and found == kind
    assert relative == pytest.approx(worst, rel=1e-6)
    assert table.status == ("miss" if worst > arcs.ARC_PCT else "ok")
    if table.status == "miss":
        assert table.note.startswith(f"{kind} at an unseen point misses the arc bound: {worst:.2f} % ")


def test_millisecond_edges_settle_and_resolve_on_their_own_inverter_scale(kit, tmp_path):
    # the baseline inverter at 0.30 V and 25 C: rising slew about 0.29 ms, falling 0.12 ms
    rise, fall = 2.871e5, 1.183e5
    ratio = rise / 0.1042
    delay = lambda edge, slew, load: ratio * (10e-12 + 5e3 * load) + 0.2 * slew
    # the output edge grows with the input ramp, as every measured one does
    slew_out = lambda edge, slew, load, step: ratio * (20e-12 + 8e3 * load) + 0.05 * slew / 0.6
    spice = Spice(delay=delay, slew=slew_out)
    run = inverter_run(kit, tmp_path, spice, fo4={"rise": rise, "fall": fall})
    run.ratios = {("baseline", 1.8): {"rise": ratio, "fall": fall / 0.055}}
    tables = arcs.make_tables(run)
    arcs.measure(run, tables)
    steps = [arc_points(deck.text)[1:] for deck in spice.decks]
    print(f"{len(spice.decks)} decks in {run.rounds} rounds; step {min(s for s, _ in steps):.3g} s to "
          f"{max(s for s, _ in steps):.3g} s, stop up to {max(t for _, t in steps):.3g} s")
    assert run.rounds == 1 and [table.status for table in tables] == ["open", "open"]
    assert all(not table.grid.missing() for table in tables)
    assert max(stop for _, stop in steps) > 20 * fall * 1e-9
