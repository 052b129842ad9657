"""Table lookup and refinement"""

import itertools

import pytest

from bisdat import grid

SLEWS = [0.01, 0.05, 0.2, 1.0]
LOADS = [0.001, 0.004, 0.016]
# every entry differs, and the table is not a plane
TABLE = [[1.0, 2.0, 4.5],
         [1.5, 2.7, 5.0],
         [2.2, 3.9, 7.1],
         [4.0, 6.3, 11.0]]


def by_formula(i, j, u, v):
    return ((1 - u) * (1 - v) * TABLE[i][j] + u * (1 - v) * TABLE[i + 1][j]
            + (1 - u) * v * TABLE[i][j + 1] + u * v * TABLE[i + 1][j + 1])


def test_grid_points_are_exact():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert grid.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[i][j], abs=1e-12)


@pytest.mark.parametrize("i, j, u, v", [
    (0, 0, 0.3, 0.6),     # first interval, off the grid in both axes
    (1, 0, 0.5, 0.25),
    (2, 1, 0.8, 0.1),     # last interval in both axes
    (2, 1, 0.35, 0.9),
])
def test_off_grid_in_both_axes(i, j, u, v):
    slew = SLEWS[i] + u * (SLEWS[i + 1] - SLEWS[i])
    load = LOADS[j] + v * (LOADS[j + 1] - LOADS[j])
    assert grid.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(by_formula(i, j, u, v), rel=1e-12)


def test_off_grid_in_one_axis():
    load = LOADS[1] + 0.4 * (LOADS[2] - LOADS[1])
    assert grid.bilinear(SLEWS, LOADS, TABLE, SLEWS[3], load) == pytest.approx(6.3 + 0.4 * (11.0 - 6.3))


def test_extrapolates_from_the_end_intervals():
    slew = SLEWS[-1] + 0.5 * (SLEWS[-1] - SLEWS[-2])
    assert grid.bilinear(SLEWS, LOADS, TABLE, slew, LOADS[0]) == pytest.approx(4.0 + 0.5 * (4.0 - 2.2))
    load = LOADS[0] - 0.5 * (LOADS[1] - LOADS[0])
    assert grid.bilinear(SLEWS, LOADS, TABLE, SLEWS[0], load) == pytest.approx(1.0 - 0.5 * (2.0 - 1.0))


def test_index_of_one_value_fails():
    with pytest.raises(ValueError):
        grid.bilinear([0.1], LOADS, [TABLE[0]], 0.1, 0.002)


def test_bound_just_past_each_limit():
    # 5 % or 2 ps on a table in ps: 100 ns may be off by 5 ns, 10 ps by 2 ps
    assert grid.within(105000.0, 100000.0, 5.0, 2.0)
    assert not grid.within(105001.0, 100000.0, 5.0, 2.0)
    assert grid.within(12.0, 10.0, 5.0, 2.0)
    assert not grid.within(12.01, 10.0, 5.0, 2.0)
    assert not grid.within(10.0, 12.01, 5.0, 2.0)


def measured_grid(function, slews, loads):
    table = grid.Grid(list(slews), list(loads))
    for s, l in table.missing():
        table.measured[(s, l)] = (function(s, l), 0.5 * function(s, l))
    return table


def test_plane_needs_no_refinement():
    table = measured_grid(lambda s, l: 0.02 + 0.3 * s + 4.0 * l, SLEWS, LOADS)
    assert table.misses(2.5, 0.001) == ([], [])


def test_curvature_in_one_axis_splits_only_that_axis():
    # delay grows with the square of the slew: the centres and slew midpoints miss, load midpoints do not
    table = measured_grid(lambda s, l: 0.02 + 3.0 * s * s + 4.0 * l, SLEWS, LOADS)
    slews, loads = table.misses(2.5, 0.001)
    assert slews == [0, 1, 2] and loads == []
    table.split(slews, [])
    assert table.slews == pytest.approx([0.01, 0.03, 0.05, 0.125, 0.2, 0.6, 1.0])
    assert table.missing()


def test_worst_error_picks_the_largest_excess_in_either_order():
    # each pair of slews holds its own delay, so each centre below misses on its own
    table = grid.Grid([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [0.0, 1.0])
    delays = {0.0: 10.2, 1.0: 10.2, 2.0: 0.0105, 3.0: 0.0105, 4.0: 1.04, 5.0: 1.04}
    for s, l in table.points():
        table.measured[grid.key(s, l)] = (delays[s], 1.0)

    # 0.2 ns is the largest miss, 5 % the largest percentage and 40 ps at 4 % the largest excess
    centres = {(0.5, 0.5): 10.0, (2.5, 0.5): 0.01, (4.5, 0.5): 1.0}
    for point, delay in centres.items():
        table.measured[grid.key(*point)] = (delay, 1.0)

    orders = list(itertools.permutations(centres))
    worst = [table.worst_error(2.5, 0.001, list(order)) for order in orders]
    print(f"worst of {len(orders)} orders at slews {sorted({w[3][0] for w in worst})}")
    for excess, absolute, relative, picked in worst:
        assert picked == (4.5, 0.5, "delay")
        assert absolute == pytest.approx(0.04)
        assert relative == pytest.approx(4.0)
        assert excess == pytest.approx(1.6)


# the two cases on a limit differ by exactly 0.25 ns and 0.001 ns in binary as well
@pytest.mark.parametrize("centre, corners, misses", [
    (10.0, 10.249, False),   # 2.49 % and 249 ps
    (10.0, 10.25, False),    # 2.5 % and 250 ps
    (10.0, 10.251, True),    # 2.51 % and 251 ps
    (0.01, 0.01099, False),  # 0.99 ps and 9.9 %
    (0.004, 0.005, False),   # 1 ps and 25 %
    (0.01, 0.01101, True),   # 1.01 ps and 10.1 %
])
@pytest.mark.parametrize("column", [0, 1])
def test_centre_just_past_the_refinement_target(centre, corners, misses, column):
    table = grid.Grid([0.1, 0.3], [0.002, 0.006])
    for s, l in table.points():
        table.measured[grid.key(s, l)] = (corners, 0.5) if column == 0 else (0.5, corners)
    (_, _, s, l), = table.checks()
    table.measured[grid.key(s, l)] = (centre, 0.5) if column == 0 else (0.5, centre)
    found = table.misses(2.5, 0.001)
    print(f"{('delay', 'slew')[column]} centre {centre} ns under corners at {corners} ns: split {found}")
    assert found == (([0], [0]) if misses else ([], []))


def test_unseen_points_are_off_the_grid_and_off_the_centres():
    table = grid.Grid(list(SLEWS), list(LOADS))
    points = table.unseen()
    centres = {grid.key(s, l) for _, _, s, l in table.checks()}
    assert len(points) == 3 * 2  # rectangles 0, 1, 2 in slew and 0, 1 in load
    for s, l in points:
        assert s not in SLEWS and l not in LOADS and grid.key(s, l) not in centres
    assert points[0] == pytest.approx((0.01 + 0.04 / 3, 0.001 + 0.002))
    assert points[-1] == pytest.approx((0.2 + 0.8 / 3, 0.004 + 0.008))


def test_unseen_error_by_hand():
    # delay is the square of the slew: bilinear gives 1/3 at a third of the way, the cell 1/9
    table = grid.Grid([0.0, 1.0], [0.0, 1.0])
    for s, l in table.points():
        table.measured[grid.key(s, l)] = (s * s, 1.0)
    (s, l), = table.unseen()
    table.measured[grid.key(s, l)] = (s * s, 1.0)
    excess, absolute, relative, (slew, load, kind) = table.worst_error(5.0, 0.002, table.unseen())
    assert (slew, load, kind) == (pytest.approx(1 / 3), pytest.approx(2 / 3), "delay")
    assert absolute == pytest.approx(1 / 3 - 1 / 9)
    assert relative == pytest.approx(200.0)
    assert excess == pytest.approx(40.0)


# early stop

@pytest.mark.parametrize("history, stops", [
    # halving every pass just reaches the target from 8 after pass 1, 4 after pass 2 and 2 after pass 3
    ([16.0, 7.99], False),
    ([16.0, 8.0], False),
    ([16.0, 8.01], True),
    ([16.0, 8.0, 3.99], False),
    ([16.0, 8.0, 4.0], False),
    ([16.0, 8.0, 4.01], True),
    ([16.0, 8.0, 4.0, 1.99], False),
    ([16.0, 8.0, 4.0, 2.0], False),
    ([16.0, 8.0, 4.0, 2.01], True),
])
def test_early_stop_on_either_side_of_a_drop_that_just_reaches_the_target(history, stops):
    reason = grid.stop_early(history, 4)
    print(f"{history}: {reason}")
    assert bool(reason) == stops
    if stops:
        assert f"in pass {len(history) - 1}, a drop of " in reason


def test_early_stop_assumes_no_fixed_gain_per_pass():
    # a knee split in pass 3 cuts 60 times the target to 5, and pass 4 brings it in; four
    # times a pass would give up on 5 with one pass left
    knee = [3800.0, 480.0, 60.0, 5.0, 0.4]
    for number in range(len(knee)):
        assert grid.stop_early(knee[:number + 1], 4) is None
    # a knee that pass 2 puts on an index value, measured through tests/test_arcs.py
    assert grid.stop_early([2.997, 1.998], 4) is None
    assert grid.stop_early([2.997, 1.998, 0.0], 4) is None
    # the same table judged on its own pass 0 centres alone looks stuck
    assert grid.stop_early([1.998, 1.998], 4)


@pytest.mark.parametrize("history, drop", [
    ([3.0, 3.0], "1"),        # stuck
    ([3.0, 4.0], "0.75"),     # rose
    ([0.5, 4.0], "0.125"),    # rose from a pass 0 that met the target at its own centres
    ([0.0, 4.0], "0"),
])
def test_a_miss_that_did_not_fall_stops_at_once(history, drop):
    for passes in (1, 4, 40):
        reason = grid.stop_early(history, passes)
        print(f"{history} of {passes} passes: {reason}")
        assert reason == (f"went from {history[0]:.3g} to {history[1]:.3g} times the target in pass 1, "
                          f"a drop of {drop}, so it did not fall")


def test_a_table_at_or_inside_the_target_is_never_stopped():
    for history in ([1000.0], [2.0, 1.0], [2.0, 0.2], [1.0, 1.0], [0.5, 0.9, 1.0], [64.0, 32.0, 16.0, 8.0, 1.0]):
        assert grid.stop_early(history, 4) is None
    # pass 0 gives no evidence however far out it is
    assert grid.stop_early([1e9], 4) is None


def test_the_last_pass_has_no_passes_left():
    assert grid.stop_early([16.0, 8.0, 4.0, 2.0, 1.01], 4) == (
        "went from 2 to 1.01 times the target in pass 4, a drop of 1.98 that over the 0 passes left "
        "would reach 1.01 times")


@pytest.mark.parametrize("history", [
    [], [float("nan")], [3.0, float("nan")], [float("nan"), 3.0], [float("inf"), 3.0], [3.0, float("inf")],
    [3.0, -1.0], ["3.0", 2.0], [None], [3.0, True], [8.0, 4.0, 2.0, 1.5, 1.2, 1.1],
])
def test_garbled_history_fails(history):
    with pytest.raises(ValueError):
        grid.stop_early(history, 4)


def test_a_huge_drop_or_rise_does_not_overflow():
    assert grid.stop_early([1e300, 2.0], 4) is None
    assert "a drop of 5e-301, so it did not fall" in grid.stop_early([1e-300, 2.0], 4)


@pytest.mark.parametrize("history, stops", [
    # a drop under twofold is taken as twofold for the passes left: 8 after pass 1 just reaches
    ([12.0, 7.99], False),
    ([12.0, 8.0], False),
    ([12.0, 8.01], True),
    # a drop under 1 % is no fall, and one of 1 % is a fall
    ([2.5, 2.4752], False),
    ([2.5, 2.4753], True),
])
def test_a_slow_drop_counts_as_twofold_and_a_drop_under_one_percent_as_none(history, stops):
    reason = grid.stop_early(history, 4)
    print(f"{history}: {reason}")
    assert bool(reason) == stops


@pytest.mark.parametrize("knee, expected", [
    (0.25, 3.75),   # a new centre finds the earlier index worse than its own centre did
    (0.5, 5.0),     # the earlier index's own centre is its worst
])
def test_earlier_index_judged_on_its_own_and_the_new_centres(knee, expected):
    # delay turns at the knee; the earlier index is [0, 1] in slew and the current one adds 0.5
    table = grid.Grid([0.0, 0.5, 1.0], [0.0, 1.0])
    for s in (0.0, 0.25, 0.5, 0.75, 1.0):
        table.measured[grid.key(s, 0.5)] = (abs(s - knee), 1.0)
    for s, l in table.points():
        table.measured[grid.key(s, l)] = (abs(s - knee), 1.0)
    excess = table.earlier_excess([0.0, 1.0], [0.0, 1.0], 2.5, 0.1)
    print(f"knee at {knee}: earlier index {excess:.3f} times off")
    assert excess == pytest.approx(expected)


def test_earlier_index_over_missing_points_fails():
    table = grid.Grid([0.0, 0.5, 1.0], [0.0, 1.0])
    for s, l in table.points():
        table.measured[grid.key(s, l)] = (s, 1.0)
    with pytest.raises(KeyError):
        table.earlier_excess([0.0, 1.0], [0.0, 1.0], 2.5, 0.1)


# delay and slew columns

@pytest.mark.parametrize("delay_high, slew_high, kind", [
    (0.06, 0.08, "slew"),
    (0.08, 0.06, "delay"),
])
def test_worst_of_delay_and_slew_at_one_point_in_either_order(delay_high, slew_high, kind):
    table = grid.Grid([0.1, 0.3], [0.002, 0.006])
    plane = lambda s, l: 0.5 + s + 10.0 * l
    for s, l in table.points():
        table.measured[grid.key(s, l)] = (plane(s, l), 2.0 * plane(s, l))
    (s, l), = table.unseen()
    table.measured[grid.key(s, l)] = (plane(s, l) / (1 + delay_high), 2.0 * plane(s, l) / (1 + slew_high))
    excess, absolute, relative, where = table.worst_error(5.0, 0.002, [(s, l)])
    print(f"delay {delay_high:.0%} and slew {slew_high:.0%} high: worst {where[2]} at {relative:.2f} %")
    assert where == (s, l, kind)
    assert relative == pytest.approx(100 * max(delay_high, slew_high))
    assert excess == pytest.approx(100 * max(delay_high, slew_high) / 5.0)


def test_a_slew_that_misses_alone_is_found():
    table = grid.Grid([0.1, 0.3], [0.002, 0.006])
    for s, l in table.points():
        table.measured[grid.key(s, l)] = (1.0, 0.2)
    (_, _, s, l), = table.checks()
    table.measured[grid.key(s, l)] = (1.0, 0.25)
    assert table.worst_error(2.5, 0.001)[3] == (s, l, "slew")
    assert table.misses(2.5, 0.001) == ([0], [0])


def test_error_against_a_zero_reference():
    # a zero reference has no relative error to speak of, so only the absolute bound can hold it
    assert grid.error(0.003, 0.0) == (pytest.approx(0.003), float("inf"))
    assert grid.error(-0.003, 0.0) == (pytest.approx(0.003), float("inf"))
    assert grid.error(0.0, 0.0) == (0.0, float("inf"))
    assert grid.error(0.0, 0.004) == (pytest.approx(0.004), pytest.approx(100.0))
    assert grid.error(0.0, -0.004) == (pytest.approx(0.004), pytest.approx(100.0))
    assert grid.within(0.0, 0.0, 2.5, 0.001)
    assert grid.within(0.00099, 0.0, 2.5, 0.001)
    assert not grid.within(0.00101, 0.0, 2.5, 0.001)
    assert not grid.within(-0.00101, 0.0, 2.5, 0.001)


def test_worst_error_at_a_zero_reference_ranks_by_the_absolute_part():
    table = grid.Grid([0.0, 1.0], [0.0, 1.0])
    for s, l in table.points():
        table.measured[grid.key(s, l)] = (0.003, 0.5)
    (_, _, s, l), = table.checks()
    table.measured[grid.key(s, l)] = (0.0, 0.5)
    excess, absolute, relative, where = table.worst_error(2.5, 0.001)
    assert where == (s, l, "delay") and relative == float("inf")
    assert absolute == pytest.approx(0.003) and excess == pytest.approx(3.0)


# 6.25 % of 64 is 4 and 0.5 of 8 is 6.25 %, so the values on each bound are exact in binary
@pytest.mark.parametrize("value, reference, pct, inside", [
    # held by the percentage alone, 4 being far past the bound of 0.5
    (68.0, 64.0, 6.25, True), (68.0 - 1e-9, 64.0, 6.25, True), (68.0 + 1e-9, 64.0, 6.25, False),
    (60.0, 64.0, 6.25, True), (60.0 + 1e-9, 64.0, 6.25, True), (60.0 - 1e-9, 64.0, 6.25, False),
    # held by the bound of 0.5 alone, 6.25 % being past 5 %
    (8.5, 8.0, 5.0, True), (8.5 - 1e-12, 8.0, 5.0, True), (8.5 + 1e-12, 8.0, 5.0, False),
    (7.5, 8.0, 5.0, True), (7.5 + 1e-12, 8.0, 5.0, True), (7.5 - 1e-12, 8.0, 5.0, False),
])
def test_within_on_each_side_of_the_percent_and_the_absolute_bound(value, reference, pct, inside):
    absolute, relative = grid.error(value, reference)
    print(f"{value!r} against {reference}: {absolute!r}, {relative!r} %")
    assert grid.within(value, reference, pct, 0.5) == inside
