"""Monte Carlo decks, seeds, limits and the spread surface"""

import dataclasses

import numpy
import pytest
from scipy import stats as distributions

from bisdat import decks, flow, grid, netlist, pool
from bisdat.characterise import arcs, montecarlo
from bisdat.pool import Deck, run_decks
from fakespice import SEED as SEED_LINE, TRAN as TRAN_LINE, Spice, SpiceRun
from test_modellib import kit, reduced  # noqa: F401 (fixtures)


def nand2_mc(kit, library, tmp_path, copies, seed, section="tt_mm", point=("fall", 0.05, 0.002)):
    subckt = netlist.build_subckt(kit, "NAND2", "baseline")
    path = tmp_path / f"{subckt.name}.sp"
    path.write_text(netlist.netlist_text(subckt))
    setting = decks.Setting(library, 25, 1.8, kit.header, kit.units)
    arc = decks.arcs(("A", "B"), {"Y": "!(A&B)"})[0]
    return decks.arc_deck("nand2-mc", setting, subckt, path, arc, [point] * copies, 0.05, 1.5, 0.001,
                          section=section, seed=seed).text


def delays(text, tmp_path, name, options=()):
    result = run_decks([Deck(name, text, options)], tmp_path / name / "cache", tmp_path / name / "runs", 1, False)[0]
    assert result.error is None and not result.failed, result.error
    copies = sum(name.startswith("delay") for name in result.values)
    values = numpy.array([result.values[f"delay{index}"] for index in range(copies)])
    print(f"{name}: {len(values)} samples, mean {values.mean() * 1e12:.3f} ps, sigma {values.std(ddof=1) * 1e12:.4f} ps, "
          f"{result.cpu:.1f} s of CPU")
    return values


# Seeds

def table(name="sky130_fd_sc_hd__nand2_1", supply=1.8, edge="fall"):
    arc = decks.Arc("A", "Y", (("B", 1),), "negative_unate")
    return arcs.Table("NAND2", "baseline", name, arc, edge, supply, 25, grid.Grid([0.01, 0.1, 1.0], [0.001, 0.01, 0.1]))


def test_seed_follows_the_deck_identity_and_never_the_supply():
    first = montecarlo.identity(table(supply=1.8), "centre")
    assert first == montecarlo.identity(table(supply=0.6), "centre")
    seeds = {montecarlo.seed(1, first), montecarlo.seed(1, montecarlo.identity(table(), "centre", batch=1)),
             montecarlo.seed(1, montecarlo.identity(table(edge="rise"), "centre")),
             montecarlo.seed(1, montecarlo.identity(table(), "first slew, first load")),
             montecarlo.seed(1, montecarlo.identity(table(name="bisdat_svt__nand2_1"), "centre")),
             montecarlo.seed(2, first)}
    print(f"six identities and configuration seeds give seeds {sorted(seeds)}")
    assert len(seeds) == 6 and all(0 < seed < 2**31 for seed in seeds)
    assert montecarlo.seed(1, first) == montecarlo.seed(1, first)


# Limits

@pytest.mark.parametrize("count, expected", [(400, ()), (401, (montecarlo.HSA,)), (6000, (montecarlo.HSA,))])
def test_decks_above_400_instances_run_with_hsa(count, expected):
    assert montecarlo.options(count) == expected


def test_a_deck_past_6000_instances_is_refused():
    with pytest.raises(montecarlo.MonteCarloError, match="6001 device instances.*limit of 6000"):
        montecarlo.options(6001)


def test_a_sample_count_past_the_deck_limit_is_refused_with_the_limit_named(kit):
    inverter = netlist.build_subckt(kit, "INV", "baseline")
    nand2 = netlist.build_subckt(kit, "NAND2", "baseline")
    montecarlo.check_samples(1000, {"inv": inverter, "nand2": nand2})

    # a cell of 28 devices, as many as a full adder, takes at most 214 samples
    wide = dataclasses.replace(inverter, devices=inverter.devices * 14)
    assert len(wide.devices) == 28
    montecarlo.check_samples(214, {"wide": wide})
    with pytest.raises(montecarlo.MonteCarloError, match="samples = 215 puts 6020 device instances of wide") as error:
        montecarlo.check_samples(215, {"wide": wide, "inv": inverter})
    print(error.value)


@pytest.mark.parametrize("available, expected", [(8 * 800 * 0.9e6, 8), (8 * 800 * 0.9e6 - 1, 7), (1.0, 1)])
def test_workers_follow_the_memory_of_the_largest_deck(available, expected):
    assert pool.memory_workers(8, 800, available) == expected


@pytest.mark.parametrize("largest, available", [(0, 1e9), (800, 0.0)])
def test_workers_without_a_memory_figure_fail(largest, available):
    with pytest.raises(ValueError):
        pool.memory_workers(8, largest, available)


# Simulated points and the surface between them

def corner_table():
    return grid.Grid([0.01, 0.03, 0.1, 0.3, 1.0], [0.001, 0.004, 0.01, 0.03, 0.1])


def test_points_are_the_corners_and_the_centre_index_point():
    found = montecarlo.points(corner_table())
    print(found)
    assert [(slew, load) for _, slew, load in found] == [(0.01, 0.001), (0.01, 0.1), (1.0, 0.001), (1.0, 0.1),
                                                         (0.1, 0.01)]
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.points(grid.Grid([0.01, 1.0], [0.001, 0.004, 0.01]))


SIMULATED = dict(zip(montecarlo.LABELS, (2.0, 5.0, 11.0, 23.0, 9.0)))


def by_hand(slew, load):
    """The surface worked out for the corner table: corners 2, 5, 11, 23 and centre 9 at (0.1, 0.01)"""
    u = (0.1 - 0.01) / (1.0 - 0.01)
    v = (0.01 - 0.001) / (0.1 - 0.001)
    knots = {(0, 0): 2.0, (0, 2): 5.0, (2, 0): 11.0, (2, 2): 23.0, (1, 1): 9.0,
             (1, 0): 2.0 + u * 9.0, (1, 2): 5.0 + u * 18.0, (0, 1): 2.0 + v * 3.0, (2, 1): 11.0 + v * 12.0}
    i, x0, x1 = (0, 0.01, 0.1) if slew <= 0.1 else (1, 0.1, 1.0)
    j, y0, y1 = (0, 0.001, 0.01) if load <= 0.01 else (1, 0.01, 0.1)
    a, b = (slew - x0) / (x1 - x0), (load - y0) / (y1 - y0)
    return ((1 - a) * (1 - b) * knots[i, j] + a * (1 - b) * knots[i + 1, j] + (1 - a) * b * knots[i, j + 1]
            + a * b * knots[i + 1, j + 1])


@pytest.mark.parametrize("slew, load", [
    (0.01, 0.001), (1.0, 0.1), (0.1, 0.01),       # simulated points
    (0.05, 0.001), (0.01, 0.05),                  # edges, between two corners
    (0.047, 0.0063), (0.6, 0.077), (0.02, 0.09),  # off the grid in both axes, the last interval
])
def test_the_surface_is_bilinear_over_the_three_by_three_knots(slew, load):
    value = montecarlo.surface(SIMULATED, corner_table(), slew, load)
    print(f"at ({slew}, {load}): {value:.9f} against {by_hand(slew, load):.9f} by hand")
    assert value == pytest.approx(by_hand(slew, load), rel=1e-12)


def test_the_surface_holds_every_simulated_value():
    table_grid = corner_table()
    for label, slew, load in montecarlo.points(table_grid):
        assert montecarlo.surface(SIMULATED, table_grid, slew, load) == pytest.approx(SIMULATED[label], rel=1e-12)


# hsa against the default mode, both ngspice runs

def test_hsa_draws_a_spread_of_the_same_sigma(kit, reduced, tmp_path):
    text = nand2_mc(kit, reduced, tmp_path, 200, 7)
    default = delays(text, tmp_path, "default")
    hsa = delays(text, tmp_path, "hsa", (montecarlo.HSA,))
    same = int(numpy.sum(default == hsa))
    ratio = default.var(ddof=1) / hsa.var(ddof=1)
    low, high = (distributions.f.ppf(q, 199, 199) for q in (0.005, 0.995))
    print(f"{same} of 200 samples equal; variance ratio {ratio:.4f}, 99 % F interval {low:.4f} to {high:.4f}")
    assert same == 0
    assert low <= ratio <= high


# A second simulation of one point, real ngspice runs

def test_one_point_without_mismatch_and_again_with_another_seed(kit, tmp_path):
    from bisdat import characterise
    from bisdat.config import Config

    run = characterise.Run(Config(cells=["NAND2"], variants=["baseline"], supplies=[1.8], samples=50), kit,
                           tmp_path, 2, False)
    run.write_netlists()
    run.scale_slews()

    # measure one nominal table of three by three points
    arc = decks.Arc("A", "Y", (("B", 1),), "negative_unate")
    table = arcs.Table("NAND2", "baseline", "sky130_fd_sc_hd__nand2_1", arc, "fall", 1.8, 25,
                       grid.Grid([0.01, 0.1, 0.5], [0.001, 0.01, 0.05]))
    arcs.measure(run, [table], lambda table: table.grid.points())
    slew, load = 0.1, 0.01
    nominal = table.grid.measured[grid.key(slew, load)]

    # the Monte Carlo deck of that point with the tt section, and with two seeds
    label = "centre"
    plain = montecarlo.Request(table, label, slew, load, 50, montecarlo.identity(table, label), section="tt")
    first = montecarlo.Request(table, label, slew, load, 50, montecarlo.identity(table, label))
    again = montecarlo.Request(table, label, slew, load, 100, montecarlo.identity(table, label) + ", again")
    montecarlo.simulate(run, [plain, first, again])
    assert not (plain.failure or first.failure or again.failure)

    delays = {value[0] for value in plain.values}
    print(f"nominal entry {nominal[0] * 1e3:.4f} ps, mismatch off {sorted(delays)[0] * 1e3:.4f} ps in "
          f"{len(delays)} distinct values")
    assert len(delays) == 1 and len({value[1] for value in plain.values}) == 1
    for column in (0, 1):
        assert grid.within(plain.values[0][column], nominal[column], 0.5, 0.2e-3)

    first_sigma = numpy.std([value[0] for value in first.values], ddof=1)
    again_sigma = numpy.std([value[0] for value in again.values], ddof=1)
    ratio = (first_sigma / again_sigma) ** 2
    low, high = (distributions.f.ppf(q, 49, 99) for q in (0.005, 0.995))
    print(f"sigma {first_sigma * 1e3:.4f} ps of 50 samples, {again_sigma * 1e3:.4f} ps of 100 with another seed: "
          f"ratio {ratio:.4f}, 99 % F interval {low:.4f} to {high:.4f}")
    assert low <= ratio <= high

    # the mean, which the Liberty carries as a mean shift, agrees within its 99.9 % t interval
    first_mean = numpy.mean([value[0] for value in first.values])
    again_mean = numpy.mean([value[0] for value in again.values])
    error = (first_sigma ** 2 / 50 + again_sigma ** 2 / 100) ** 0.5
    limit = distributions.t.ppf(0.9995, 148) * error
    print(f"mean shift {(first_mean - nominal[0]) * 1e3:.4f} ps of 50 samples, {(again_mean - nominal[0]) * 1e3:.4f} ps "
          f"of 100: {abs(first_mean - again_mean) * 1e3:.4f} ps apart, limit {limit * 1e3:.4f} ps")
    assert abs(first_mean - again_mean) <= limit
    assert montecarlo.seed(1, first.identity) != montecarlo.seed(1, again.identity)
    assert [value[0] for value in first.values] != [value[0] for value in again.values[:50]]


# The nominal beside the samples, real ngspice runs

def nand2_point(kit, tmp_path, supply):
    """A Run of the CI sample's configuration (seed 1, 50 samples) and one measured NAND2 A falling
    table of three by three points with a centre apart from its corners"""
    from bisdat import characterise
    from bisdat.config import Config

    run = characterise.Run(Config(cells=["NAND2"], variants=["baseline"], supplies=[supply], samples=50, seed=1),
                           kit, tmp_path, 2, False)
    run.write_netlists()
    run.scale_slews()
    arc = decks.Arc("A", "Y", (("B", 1),), "negative_unate")
    slews = [0.01, 0.1, 0.5] if supply > 1 else [1.0, 30.0, 300.0]
    table = arcs.Table("NAND2", "baseline", "sky130_fd_sc_hd__nand2_1", arc, "fall", supply, 25,
                       grid.Grid(slews, [0.001, 0.01, 0.05]))
    arcs.measure(run, [table], lambda table: table.grid.points())
    return run, table


@pytest.mark.parametrize("supply", [
    1.8,
    pytest.param(0.6, marks=pytest.mark.xfail(strict=True, reason=(
        "measured: the 50-copy tt deck's delay is 275.4226 ns against 275.4219 ns for the one copy at the same "
        "step and length (2.5e-6 of it, against a sample sigma of tens of ns), because the copies share the "
        "supply's branch and the solver's rounding differs with the deck size"))),
])
def test_a_tt_deck_through_the_monte_carlo_path_has_a_mean_shift_of_exactly_zero(kit, tmp_path, supply):
    run, table = nand2_point(kit, tmp_path, supply)
    slew, load = table.grid.slews[1], table.grid.loads[1]
    plain = montecarlo.Request(table, "centre", slew, load, 50, montecarlo.identity(table, "centre"), section="tt")
    montecarlo.simulate(run, [plain])
    assert not plain.failure
    nominals = montecarlo.same_step_nominals(run, [plain])
    nominal = nominals[id(plain)]
    assert not isinstance(nominal, str), nominal
    entry = table.grid.measured[grid.key(slew, load)]
    for column, figure in enumerate(("delay", "slew")):
        values = numpy.array([value[column] for value in plain.values])
        shift = numpy.mean(values - nominal[column])
        print(f"{supply} V {figure}: 50 copies from {values.min():.7g} to {values.max():.7g}, same-step nominal "
              f"{nominal[column]:.7g}, mean shift {shift:.3g}, table entry {entry[column]:.7g} at another step")
        assert shift == 0.0


def test_the_written_mean_shift_is_the_samples_less_their_same_step_nominal(kit, tmp_path):
    run, table = nand2_point(kit, tmp_path, 1.8)
    model = type("Model", (), {"tables": [table]})()
    models = {1.8: {table.name: model}}
    misses = []
    spreads = montecarlo.characterise_spread(run, models, misses)
    assert not misses and table.lvf is not None and len(spreads) == 5

    # run the nominal copy again on its own, apart from the flow's code, at the centre's step and length
    centre = next(spread for spread in spreads if spread.label == montecarlo.LABELS[4])
    stop = run.time(montecarlo.T_START) + arcs.copy_length(run, "baseline", 1.8, ("fall", centre.slew, centre.load)) \
        * centre.length
    text = decks.arc_deck("nominal-again", run.setting(1.8), run.subckts[table.name],
                          run.deck_path(run.netlists[table.name]), table.arc, [("fall", centre.slew, centre.load)],
                          run.time(montecarlo.T_START), stop, centre.step).text
    result = run_decks([Deck("nominal-again", text)], tmp_path / "again-cache", run.build / "runs", 1, False)[0]
    assert result.error is None and not result.failed
    again = (run.time(result.values["delay0"]), run.time(result.values["slew0"]))
    entry = table.grid.measured[grid.key(centre.slew, centre.load)]

    # recompute each written mean shift from the deck's samples and that nominal
    for column, (figure, quantity) in enumerate((("delay", "delay"), ("transition", "slew"))):
        values = numpy.array([value[column] for value in centre.values])
        spread = getattr(centre, figure)
        expected = values.mean() - again[column]
        if spread.form == "lognormal":
            # the fit keeps the sample mean, so its own mean gives the same shift
            assert spread.shift < values.min()
            fitted = spread.shift + numpy.exp(spread.log_mean + spread.log_sigma ** 2 / 2)
            assert fitted == pytest.approx(values.mean(), rel=1e-9)
        written = table.lvf[quantity]["mean_shift"][1][1]
        print(f"{figure} ({spread.form}): written mean shift {written:.6g}, recomputed {expected:.6g}, same-step "
              f"nominal {again[column]:.7g}, table entry {entry[column]:.7g}, sample mean {values.mean():.7g}")
        assert again[column] == centre.nominal[column]
        assert written == pytest.approx(expected, rel=1e-9, abs=1e-12)


# Samples that never finish their edge, on formula answers

class Unfinished(Spice):
    """Formula answers in which sample 3 of every Monte Carlo deck never crosses its thresholds,
    its output at the end of the run either held (stuck) or still moving"""

    def __init__(self, moving):
        super().__init__()
        self.moving = moving
        self.lengths = []

    def __call__(self, deck):
        result = super().__call__(deck)
        if SEED_LINE.search(deck.text) and "held-out" not in deck.name:
            self.lengths.append(float(TRAN_LINE.search(deck.text)[1]))
            for name in ("delay3", "slew3"):
                result.values.pop(name, None)
            result.values.update(late3=0.20, end3=0.10 if self.moving else 0.2001)
        return result


def one_inverter_run(tmp_path, monkeypatch, spice) -> str:
    """A run of the baseline INV at 0.60 V on formula answers; its list of misses"""
    monkeypatch.setattr(SpiceRun, "spice", spice)
    monkeypatch.setattr(flow, "Run", SpiceRun)
    config = tmp_path / "one.toml"
    config.write_text('cells = ["INV"]\nvariants = ["baseline"]\nsupplies = [0.6]\nsamples = 50\n')
    assert flow.run(config, tmp_path / "build", 1, False) == 0
    misses = (tmp_path / "build" / "report" / "misses.txt").read_text()
    print(misses.splitlines()[0])
    return misses


@pytest.mark.parametrize("moving, runs, words", [
    (False, 1, "1 of 50 samples stopped short of their output edge, holding at 0.2001 V"),
    (True, 4, "1 of 50 samples did not settle, after 3 longer or finer runs"),
])
def test_a_sample_that_holds_between_the_rails_fails_its_point_at_once(tmp_path, monkeypatch, moving, runs, words):
    spice = Unfinished(moving)
    misses = one_inverter_run(tmp_path, monkeypatch, spice)
    assert words in misses
    assert not list((tmp_path / "build").glob("lib/*.lib"))
    # every point of the two tables ran once, or four times at doubling lengths
    assert len(spice.lengths) == 10 * runs


class UnsettledNominal(Spice):
    """Formula answers in which the one tt copy beside each Monte Carlo point never crosses its
    thresholds"""

    def __init__(self):
        super().__init__()
        self.nominals = 0

    def __call__(self, deck):
        result = super().__call__(deck)
        if deck.name.startswith("mc-") and "-tt-1-" in deck.name:
            self.nominals += 1
            for name in ("delay0", "slew0"):
                result.values.pop(name, None)
        return result


def test_a_same_step_nominal_that_does_not_settle_leaves_its_cell_out(tmp_path, monkeypatch):
    spice = UnsettledNominal()
    misses = one_inverter_run(tmp_path, monkeypatch, spice)
    assert "same-step nominal copy did not settle at the step and length of its samples" in misses
    assert not list((tmp_path / "build").glob("lib/*.lib"))

    # one nominal deck per simulated point of the two tables, never run again at another step
    assert spice.nominals == 10


# Decks that the step check runs again

def spread_at(supply, label, fastest, step):
    point = montecarlo.PointSpread(table(supply=supply), label, 0.01, 0.001, None, None, 1, step, 1.0, 7,
                                   [(0.1, fastest), (0.1, 2 * fastest)])
    return point


@pytest.mark.parametrize("order", [1, -1])
def test_the_step_check_takes_the_corner_of_fewest_steps_at_0v60_and_at_the_lowest_supply(order):
    spreads = [spread_at(0.6, montecarlo.LABELS[0], 0.5, 0.01), spread_at(0.6, montecarlo.LABELS[3], 0.3, 0.01),
               spread_at(0.6, montecarlo.LABELS[4], 0.1, 0.01), spread_at(1.8, montecarlo.LABELS[0], 0.01, 0.01),
               spread_at(0.4, montecarlo.LABELS[1], 0.2, 0.001), spread_at(0.4, montecarlo.LABELS[2], 0.02, 0.001),
               spread_at(0.55, montecarlo.LABELS[0], 0.001, 0.01)][::order]
    chosen = [(point.table.supply, point.label) for point in montecarlo.step_points(spreads)]
    print(chosen)
    # the centre is never a corner, and 0.55 V is neither 0.60 V nor the lowest supply
    assert chosen == [(0.6, montecarlo.LABELS[3]), (0.4, montecarlo.LABELS[2])]


def test_without_a_supply_at_or_below_0v60_the_lowest_one_is_checked_once():
    chosen = montecarlo.step_points([spread_at(1.8, montecarlo.LABELS[0], 0.01, 0.01),
                                     spread_at(1.2, montecarlo.LABELS[0], 0.01, 0.01)])
    assert [(point.table.supply, point.label) for point in chosen] == [(1.2, montecarlo.LABELS[0])]
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.step_points([spread_at(0.6, montecarlo.LABELS[4], 0.01, 0.01)])


def test_a_deck_above_400_instances_carries_hsa_in_its_run_folder_and_key(kit, reduced, tmp_path):
    text = nand2_mc(kit, reduced, tmp_path, 2, 7)
    plain, hsa = Deck("plain", text), Deck("hsa", text, montecarlo.options(401))
    folder = tmp_path / "runs" / pool.FOLDER_DEPTH
    assert pool.deck_key(text, folder, plain.spiceinit) != pool.deck_key(text, folder, hsa.spiceinit)
    result = run_decks([hsa], tmp_path / "cache", tmp_path / "runs", 1, False)[0]
    written = (result.log.parent / ".spiceinit").read_text()
    print(written)
    assert result.error is None and written == pool.SPICEINIT + "set ngbehavior=hsa\n"
