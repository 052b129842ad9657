"""Held-out sigma check"""

import json

import pytest
from scipy import stats as distributions

from bisdat import decks, flow, grid
from bisdat.characterise import arcs, heldout
from bisdat.characterise.heldout import Comparison, HeldOutError, Point
from fakespice import Spice, SpiceRun

POINT = Point("NAND2", "baseline", "A", "rise", 0.6, (0, 0.3), (0, 0.3), "first slew row at a low load")


@pytest.fixture
def case(project_root):
    return json.loads((project_root / "tests" / "cases" / "heldout" / "nand2_a_rise_0v60.json").read_text())


def judged(written, case, values=None):
    comparison = heldout.judge(Comparison(POINT, "delay"), written, case["first_count"],
                               case["second_run"] if values is None else values, case["comparisons"])
    print(f"written sigma {written:.4g} ns: ratio {comparison.ratio:.4f} in {comparison.low:.4f} to "
          f"{comparison.high:.4f}, {'passed' if comparison.passed else 'failed'} {comparison.problem}")
    return comparison


# Recorded case of the CI sample

def test_the_recorded_sigma_passes(case):
    assert judged(case["written_sigma"], case).passed


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_doubled_or_halved_sigma_fails(case, factor):
    assert not judged(case["written_sigma"] * factor, case).passed


def test_sigma_of_the_first_sample_only_fails(case):
    values = case["second_run"]
    mean = sum(values) / len(values)
    one = (abs(values[0] - mean) ** 2 / (len(values) - 1)) ** 0.5
    assert not judged(one, case).passed


# Limits of the interval

def test_the_interval_is_the_f_distribution_of_both_counts_at_99_percent_for_the_list():
    low, high = heldout.interval(50, 200, 12)
    alpha = 0.01 / 12
    assert low == pytest.approx(distributions.f.ppf(alpha / 2, 49, 199), rel=1e-12)
    assert high == pytest.approx(distributions.f.ppf(1 - alpha / 2, 49, 199), rel=1e-12)
    # a longer list widens each comparison's interval
    wider = heldout.interval(50, 200, 24)
    assert wider[0] < low and wider[1] > high


@pytest.mark.parametrize("edge, inside", [("low", 1.0001), ("low", 0.9999), ("high", 0.9999), ("high", 1.0001)])
def test_a_ratio_just_inside_and_just_past_each_end(case, edge, inside):
    second = heldout.sigma(case["second_run"])
    low, high = heldout.interval(case["first_count"], len(case["second_run"]), case["comparisons"])
    ratio = (low if edge == "low" else high) * inside
    comparison = judged(second * ratio ** 0.5, case)
    expected = (inside > 1) if edge == "low" else (inside < 1)
    assert comparison.passed == expected


@pytest.mark.parametrize("first, second, count", [(1, 200, 12), (50, 1, 12), (50, 200, 0)])
def test_no_interval_without_two_samples_a_side_or_a_comparison(first, second, count):
    with pytest.raises(HeldOutError):
        heldout.interval(first, second, count)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan"), 2.0], [1.0, float("inf")], [2.0, 2.0, 2.0],
                                    ["a", "b"], [[1.0, 2.0], [3.0, 4.0]]])
def test_a_second_run_without_a_spread_fails_the_comparison(case, values):
    comparison = heldout.judge(Comparison(POINT, "delay"), case["written_sigma"], 50, values, 12)
    print(comparison.problem)
    assert comparison.problem and not comparison.passed


@pytest.mark.parametrize("written", [0.0, -1.0, float("nan")])
def test_a_written_sigma_that_is_not_positive_fails(case, written):
    comparison = judged(written, case)
    assert comparison.problem and not comparison.passed


# The point list

def write_list(path, text):
    path.write_text(text)
    return path


ENTRY = '''[[point]]
cell = "NAND2"
variant = "baseline"
pin = "A"
edge = "rise"
supply = 0.60
slew = [0, 0.3]
load = [0, 0.3]
kind = "first slew row"
'''


def test_the_packaged_list_reads():
    points = heldout.read_points()
    print(f"{len(points)} held-out points")
    assert len(points) >= 6 and sum(point.sign_change for point in points) >= 1


@pytest.mark.parametrize("text, words", [
    ("", "needs \\[\\[point\\]\\]"),
    ("point = 1\n", "needs \\[\\[point\\]\\]"),
    (ENTRY.replace("slew = [0, 0.3]", "slew = [0, 1.0]"), "fraction strictly between"),
    (ENTRY.replace("slew = [0, 0.3]", "slew = [0, 0.0]"), "fraction strictly between"),
    (ENTRY.replace("load = [0, 0.3]", "load = [0.5, 0.3]"), "load must be"),
    (ENTRY.replace('edge = "rise"', 'edge = "up"'), "edge must be"),
    (ENTRY.replace('kind = "first slew row"\n', ""), "keys must be"),
    (ENTRY + "colour = 1\n", "keys must be"),
    ("[[point]\n", "held-out point list"),
])
def test_a_garbled_list_fails(tmp_path, text, words):
    with pytest.raises(HeldOutError, match=words):
        heldout.read_points(write_list(tmp_path / "list.toml", text))


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(HeldOutError):
        heldout.read_points(tmp_path / "none.toml")


# A point against its table

def sign_table(values):
    """A 3x3 table at 0.60 V whose delays are given per (slew, load)"""
    table_grid = grid.Grid([0.1, 1.0, 2.0], [0.001, 0.01, 0.1])
    for (s, l), value in zip(table_grid.points(), values):
        table_grid.measured[grid.key(s, l)] = (value, 0.5)
    table = arcs.Table("NAND2", "baseline", "sky130_fd_sc_hd__nand2_1", decks.Arc("A", "Y", (("B", 1),), "negative_unate"),
                       "fall", 0.6, 25, table_grid, "ok")
    table.lvf = {"delay": {"std_dev": [[0.1] * 3] * 3}, "slew": {"std_dev": [[0.1] * 3] * 3}}
    return table


CHANGES = Point("NAND2", "baseline", "A", "rise", 0.6, (0, 0.3), (0, 0.3), "sign", True)


@pytest.mark.parametrize("values, found", [
    ((-1.0, 2.0, 3.0, 1.0, 2.0, 3.0, 1.0, 2.0, 3.0), True),    # least corner negative
    ((1.0, 2.0, 3.0, -1.0, 2.0, 3.0, 1.0, 2.0, 3.0), True),    # the other slew row negative
    ((1.0, 2.0, 3.0, 1.0, 2.0, 3.0, 1.0, 2.0, 3.0), False),    # no sign change
    ((-1.0, -2.0, 3.0, -1.0, -2.0, 3.0, 1.0, 2.0, 3.0), False),  # all negative around the point
])
def test_a_sign_change_point_needs_both_signs_around_it(values, found):
    problem = heldout.problems(sign_table(values), CHANGES, 0.37, 0.0037)
    print(problem or "both signs around the point")
    assert (problem == "") == found


def test_a_point_that_the_index_holds_fails():
    table = sign_table((1.0,) * 9)
    assert "index holds its slew" in heldout.problems(table, POINT, 1.0, 0.0037)
    assert "index holds its load" in heldout.problems(table, POINT, 0.37, 0.01)
    table.lvf = None
    assert "no Monte Carlo spread" in heldout.problems(table, POINT, 0.37, 0.0037)


def test_a_point_finds_only_its_own_arc_edge_and_supply():
    table = sign_table((1.0,) * 9)
    assert heldout.find_table([table], POINT) is table
    for other in (Point("NAND2", "baseline", "A", "fall", 0.6, (0, 0.3), (0, 0.3), ""),
                  Point("NAND2", "baseline", "B", "rise", 0.6, (0, 0.3), (0, 0.3), ""),
                  Point("NAND2", "svt", "A", "rise", 0.6, (0, 0.3), (0, 0.3), ""),
                  Point("NAND2", "baseline", "A", "rise", 0.65, (0, 0.3), (0, 0.3), "")):
        assert heldout.find_table([table], other) is None


# The check in a run, on formula answers

class SecondSpread(Spice):
    """Formula answers whose second runs spread by another amount than the table's"""

    def __init__(self, second):
        super().__init__()
        self.second = second

    def __call__(self, deck):
        self.spread = self.second if "held-out" in deck.name else 0.02
        return super().__call__(deck)


@pytest.mark.parametrize("second, status", [(0.02, 0), (0.04, 1), (0.01, 1)])
def test_a_run_with_the_check_fails_when_the_second_run_spreads_otherwise(tmp_path, monkeypatch, capsys, second,
                                                                          status):
    monkeypatch.setattr(SpiceRun, "spice", SecondSpread(second))
    monkeypatch.setattr(flow, "Run", SpiceRun)
    config = tmp_path / "one.toml"
    config.write_text('cells = ["NAND2"]\nvariants = ["baseline"]\nsupplies = [0.6]\nsamples = 50\n')
    assert flow.run(config, tmp_path / "build", 1, False, check_sigma=True) == status
    print((tmp_path / "build" / "report" / "heldout-sigma.md").read_text())
    printed = capsys.readouterr().out
    if status:
        assert "bisdat: held-out sigma check failed: 2 of 2 comparisons missed" in printed
    else:
        assert "bisdat: held-out sigma check passed: 2 comparisons" in printed


def test_a_run_with_no_held_out_point_at_its_supplies_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(SpiceRun, "spice", Spice())
    monkeypatch.setattr(flow, "Run", SpiceRun)
    config = tmp_path / "one.toml"
    config.write_text('cells = ["NAND2"]\nvariants = ["baseline"]\nsupplies = [1.2]\nsamples = 50\n')
    assert flow.run(config, tmp_path / "build", 1, False, check_sigma=True) == 1
    assert "no held-out point" in (tmp_path / "build" / "report" / "heldout-sigma.md").read_text()
