"""Arc tables: batching, measurement, refinement and unseen points, on answers from formulas"""

import dataclasses
import math

import pytest
from liberty.parser import parse_liberty

from bisdat import characterise, decks, grid, liberty
from bisdat.characterise import arcs, models, pins
from bisdat.config import Config
from bisdat.kit import load_kit
from fakespice import SpiceRun, Spice, arc_points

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

def test_decks_hold_at_most_150_copies_in_order_of_load_then_slew(kit, tmp_path):
    spice = Spice()
    run = inverter_run(kit, tmp_path, spice)
    tables = arcs.make_tables(run)
    print(f"{len(tables)} tables of {len(tables[0].grid.points())} points on the kit's INV index")
    arcs.measure(run, tables)
    copies = [arc_points(deck.text)[0] for deck in spice.decks]
    assert [len(points) for points in copies] == [150, 20]

    # every grid point and centre of both edges once, loads rising and then slews
    order = [(load, slew, edge) for points in copies for _, edge, slew, load, _, _ in points]
    assert len(set(order)) == 2 * (49 + 36)
    assert order == sorted(order)
    assert all(not table.grid.missing() for table in tables)


def test_step_and_stop_by_hand(kit, tmp_path):
    # fanout-of-four slews 0.05 ns rise and 0.04 ns fall; the 0.1 ns slew ramps for 0.1 / 0.6 ns
    cases = [
        # loads 0.001 to 0.01 pF: step 0.04 ns x 0.003 / 0.01 / 10, settle 20 x 0.05 ns
        ((0.001, 0.01), ".tran 1.2e-12 1.21667e-09"),
        # loads 0.02 to 0.2 pF: step 0.04 ns x 0.01 / 0.01 / 10, settle 3 x 0.05 ns x 0.2 / 0.01
        ((0.02, 0.2), ".tran 4e-12 3.21667e-09"),
    ]
    for loads, line in cases:
        spice = Spice()
        run = inverter_run(kit, tmp_path, spice)
        arcs.measure(run, inverter_tables(loads=loads))
        print(f"loads {loads} pF: {line}")
        [deck] = spice.decks
        assert line in deck.text.splitlines()


def test_an_unsettled_copy_runs_again_twice_as_long_and_twice_as_fine(kit, tmp_path):
    # a 1.5 ns delay ends after the first stop of 1.22 ns and before the second of 2.22 ns
    spice = Spice(delay=lambda edge, slew, load: 1.5e-9)
    run = inverter_run(kit, tmp_path, spice)
    tables = inverter_tables()
    arcs.measure(run, tables)
    print(f"{run.rounds} rounds, last deck ends {spice.decks[-1].text.splitlines()[-2]}")
    assert run.rounds == 2
    assert ".tran 6e-13 2.21667e-09" in spice.decks[-1].text.splitlines()
    assert all(table.status == "open" and not table.grid.missing() for table in tables)
    assert tables[0].grid.measured[grid.key(0.1, 0.01)][0] == pytest.approx(1.5)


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


@pytest.mark.parametrize("steps, rounds, status", [(5.1, 1, "open"), (4.9, characterise.RETRIES + 1, "fail")])
def test_an_edge_of_fewer_than_five_steps_is_not_kept(kit, tmp_path, steps, rounds, status):
    spice = Spice(slew=lambda edge, slew, load, step: steps * step)
    run = inverter_run(kit, tmp_path, spice)
    tables = inverter_tables()
    arcs.measure(run, tables)
    print(f"output edges of {steps} steps: {[table.status for table in tables]} after {run.rounds} rounds")
    assert run.rounds == rounds
    assert [table.status for table in tables] == [status, status]
    if status == "open":
        # a 1.2 ps step at 0.001 pF
        assert tables[0].grid.measured[grid.key(0.01, 0.001)][1] == pytest.approx(steps * 1.2e-3)
    else:
        assert "did not settle or resolve after 3 longer and finer runs" in tables[0].note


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
    assert "vin9 in9 0 pwl(0 0 5e-11 0 1.33333e-10 1.8)" in spice.decks[0].text.splitlines()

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
    # the delay turns sharply at 0.3337 ns, which no halving of the index reaches
    kink = lambda edge, slew, load: 10e-12 + 2.0 * abs(slew - 0.3337e-9) + 5e3 * load
    run = inverter_run(kit, tmp_path, Spice(delay=kink))
    tables = arcs.characterise_arcs(run)
    print(tables[0].note)
    assert [table.status for table in tables] == ["miss", "miss"]
    assert "delay between points misses half the arc bound after 4 passes" in tables[0].note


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


@pytest.mark.xfail(strict=True, reason="listed miss (R31): along the line of zero delay only the 1 ps target "
                   "applies, and four passes leave this table about 4.7 ps off; it needs about six")
def test_a_delay_that_changes_sign_at_the_time_scale_of_125_c_meets_the_bound(kit, tmp_path):
    tables, excess = sign_change_outcome(kit, tmp_path, 87.0)
    assert [t.status for t in tables] == ["ok", "ok"] and excess <= 1.0


# unseen points

def unseen_table(offsets, plane=lambda s, l: 0.5 + s + 10.0 * l, relative=True):
    """A plane table whose unseen points read high by the given fractions, or by the given
    amounts in ns, in order"""
    table_grid = grid.Grid([0.1, 0.2, 0.3, 0.4], [0.01, 0.02])
    for s, l in table_grid.points():
        table_grid.measured[grid.key(s, l)] = (plane(s, l), plane(s, l))
    points = table_grid.unseen()
    assert len(points) == len(offsets)
    for (s, l), offset in zip(points, offsets):
        value = plane(s, l) / (1.0 + offset) if relative else plane(s, l) - offset
        table_grid.measured[grid.key(s, l)] = (value, plane(s, l))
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


def test_millisecond_edges_settle_and_resolve_on_their_own_inverter_scale(kit, tmp_path):
    # the baseline inverter at 0.30 V and 25 C: rising slew about 0.29 ms, falling 0.12 ms
    rise, fall = 2.871e5, 1.183e5
    ratio = rise / 0.1042
    delay = lambda edge, slew, load: ratio * (10e-12 + 5e3 * load) + 0.2 * slew
    slew_out = lambda edge, slew, load, step: ratio * (20e-12 + 8e3 * load)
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
