"""LVF arrival in OpenSTA"""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from bisdat import characterise, decks, grid, liberty
from bisdat.kit import load_kit

CASES = Path(__file__).parent / "cases" / "lvf"
SLEWS = (0.01, 0.1, 0.5)
LOADS = (0.001, 0.01, 0.05)
OTHER = {"rise": "fall", "fall": "rise"}

# Reported times and skewness carry six decimals, and OpenSTA works in single precision
TOLERANCE = 5e-6

# Per output edge: nominal and skewness as base, per slew, per load and cross terms, and
# std_dev and mean_shift as a share of the nominal value at the same point
SHAPES = {
    "rise": {"delay": {"nominal": (0.020, 0.35, 5.0, 12.0), "std_dev": 0.05, "mean_shift": 0.012,
                       "skewness": (0.10, 0.40, 3.0, 5.0)},
             "slew": {"nominal": (0.015, 0.25, 22.0, 6.0), "std_dev": 0.035, "mean_shift": 0.020,
                      "skewness": (0.25, -0.20, 2.0, 4.0)}},
    "fall": {"delay": {"nominal": (0.015, 0.25, 3.5, 9.0), "std_dev": 0.07, "mean_shift": -0.008,
                       "skewness": (0.30, -0.30, 1.5, 2.0)},
             "slew": {"nominal": (0.010, 0.18, 16.0, 4.0), "std_dev": 0.055, "mean_shift": 0.030,
                      "skewness": (0.05, 0.50, 5.0, -3.0)}},
}


# Early and late sigma as a share of the std_dev, far enough apart that a swap misses by far more
# than the tolerance
EARLY = 0.7
LATE = 1.5

POINTS = [(0.07, 0.02), (0.3, 0.035)]


def surface(base, per_slew, per_load, cross):
    return [[base + per_slew * s + per_load * l + cross * s * l for l in LOADS] for s in SLEWS]


def share(fraction, rows):
    return [[fraction * value for value in values] for values in rows]


def inverter(name, scale, capacitance, skewed=True):
    tables = []
    for input_edge, output_edge in OTHER.items():
        shape = SHAPES[output_edge]
        nominal = {quantity: surface(*(scale * term for term in shape[quantity]["nominal"]))
                   for quantity in ("delay", "slew")}
        table_grid = grid.Grid(list(SLEWS), list(LOADS))
        for i, s in enumerate(SLEWS):
            for j, l in enumerate(LOADS):
                table_grid.measured[grid.key(s, l)] = (nominal["delay"][i][j], nominal["slew"][i][j])
        table = characterise.Table("INV", "baseline", name, decks.Arc("A", "Y", (), "negative_unate"),
                                   input_edge, 1.8, 25, table_grid, "ok")
        table.lvf = {quantity: {"early_sigma": share(EARLY * shape[quantity]["std_dev"], nominal[quantity]),
                                "late_sigma": share(LATE * shape[quantity]["std_dev"], nominal[quantity]),
                                "std_dev": share(shape[quantity]["std_dev"], nominal[quantity]),
                                "mean_shift": share(shape[quantity]["mean_shift"], nominal[quantity]),
                                "skewness": surface(*(scale * term * skewed for term in shape[quantity]["skewness"]))}
                     for quantity in ("delay", "slew")}
        tables.append(table)
    return characterise.CellModel(name, "INV", "baseline", 3.75, ("A",), {"Y": "!A"}, {"A": capacitance},
                                  [("A", 0.001), ("!A", 0.002)], tables)


CHAIN = [inverter("lvf_inv_1", 1.0, (0.0019, 0.0017)), inverter("lvf_inv_2", 1.6, (0.0021, 0.0018))]


@dataclass(frozen=True)
class Moments:
    nominal: float
    mean_shift: float
    std_dev: float
    skewness: float

    def value(self, quantile: float) -> float:
        """OpenSTA's late value in skew_normal mode"""
        spread = quantile + self.skewness * (quantile ** 2 - 1.0) / 6.0
        return self.nominal + self.mean_shift + self.std_dev * spread


def total(stages) -> Moments:
    """Sum of independent stages: third central moments add, as do the variances"""
    std_dev = math.sqrt(sum(stage.std_dev ** 2 for stage in stages))
    third = sum(stage.skewness * stage.std_dev ** 3 for stage in stages)
    return Moments(sum(stage.nominal for stage in stages), sum(stage.mean_shift for stage in stages),
                   std_dev, third / std_dev ** 3 if std_dev else 0.0)


def hand(slew, load, input_edge, doubled=None, swap_edges=False, sense="negative_unate", propagate="nominal",
         skewness=True, std_dev="std_dev") -> list[dict]:
    """Each stage's input slew, load, delay and slew moments, and early and late sigma, looked up
    bilinearly in the tables that were written"""
    stages = []
    edge = input_edge
    for position, model in enumerate(CHAIN):
        output = edge if sense == "positive_unate" else OTHER[edge]
        if position + 1 < len(CHAIN):
            rise, fall = CHAIN[position + 1].capacitance["A"]
            stage_load = rise if output == "rise" else fall
        else:
            stage_load = load
        wanted = OTHER[output] if swap_edges else output
        table = next(table for table in model.tables if table.arc.output_edge(table.edge) == wanted)

        def look(rows):
            return grid.bilinear(SLEWS, LOADS, rows, slew, stage_load)

        stage = {"input_slew": slew, "load": stage_load, "output": output, "sigma": {}}
        for quantity, column in (("delay", 0), ("slew", 1)):
            factor = 2.0 if doubled == (position, quantity) else 1.0
            moments = table.lvf[quantity]
            stage[quantity] = Moments(look(table.grid.table(column)), look(moments["mean_shift"]),
                                      factor * look(moments[std_dev]),
                                      look(moments["skewness"]) if skewness else 0.0)
            stage["sigma"][quantity] = {"early": factor * look(moments["early_sigma"]),
                                        "late": factor * look(moments["late_sigma"]),
                                        "std_dev": factor * look(moments["std_dev"])}
        stages.append(stage)

        # pass the slew on, which OpenSTA does at its nominal value
        slew = {"nominal": stage["slew"].nominal, "mean": stage["slew"].nominal + stage["slew"].mean_shift,
                "late": stage["slew"].value(3.0)}[propagate]
        edge = output
    return stages


def expected(slew, load, quantile, **variant) -> dict[str, float]:
    values = {}
    for edge in ("rise", "fall"):
        stages = hand(slew, load, edge, **variant)
        arrival = total([stage["delay"] for stage in stages])
        values[f"{edge} input: stage1/Y slew"] = stages[0]["slew"].value(quantile)
        values[f"{edge} input: stage1/Y time"] = stages[0]["delay"].value(quantile)
        values[f"{edge} input: stage2/Y slew"] = stages[1]["slew"].value(quantile)
        values[f"{edge} input: out slew"] = stages[1]["slew"].nominal
        values[f"{edge} input: arrival"] = arrival.value(quantile)
        for moment in ("nominal", "mean_shift", "std_dev", "skewness"):
            values[f"{edge} input: arrival {moment}"] = getattr(arrival, moment)
    return values


def expected_paths(slew, load, mode, reading, quantile=3.0, swapped=False, mean_shift=False,
                   doubled=None) -> dict[str, float]:
    """Max and min paths of normal mode, or of skew_normal without skewness, where every stage
    takes the sigma named by reading (early on min and late on max paths, std_dev on both, or none)"""
    values = {}
    for edge in ("rise", "fall"):
        stages = hand(slew, load, edge, doubled=doubled)
        for path, sign in (("max", 1.0), ("min", -1.0)):
            side = {"max": "late", "min": "early"}[path]
            if swapped:
                side = {"late": "early", "early": "late"}[side]

            def sigma(stage, quantity):
                return 0.0 if reading == "none" else stage["sigma"][quantity][side if reading == "sigma" else reading]

            def mean(stage, quantity):
                return stage[quantity].nominal + (stage[quantity].mean_shift if mean_shift else 0.0)

            first, second = stages
            name = f"{edge} input: {path}"
            values[f"{name} stage1/Y slew"] = mean(first, "slew") + sign * quantile * sigma(first, "slew")
            values[f"{name} stage1/Y time"] = mean(first, "delay") + sign * quantile * sigma(first, "delay")
            values[f"{name} stage2/Y slew"] = mean(second, "slew") + sign * quantile * sigma(second, "slew")
            values[f"{name} out slew"] = second["slew"].nominal

            # add the stages' sigmas as independent
            spread = math.sqrt(sum(sigma(stage, "delay") ** 2 for stage in stages))
            shift = sum(mean(stage, "delay") - stage["delay"].nominal for stage in stages)
            nominal = sum(stage["delay"].nominal for stage in stages)
            values[f"{name} arrival"] = nominal + shift + sign * quantile * spread
            values[f"{name} arrival nominal"] = nominal
            if mode == "normal":
                values[f"{name} arrival sigma"] = spread
            else:
                values.update({f"{name} arrival mean_shift": shift, f"{name} arrival std_dev": spread,
                               f"{name} arrival skewness": 0.0})
    return values


def run_sta(liberty_path: Path, slew: float, load: float, quantile: float, folder: Path, script="arrival.tcl",
            mode="skew_normal") -> str:
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    environment = dict(os.environ, LVF_LIBERTY=str(liberty_path), LVF_NETLIST=str(CASES / "chain.v"),
                       LVF_SLEW=str(slew), LVF_LOAD=str(load), LVF_QUANTILE=str(quantile), LVF_MODE=mode)
    completed = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(CASES / script)],
                               cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    output = completed.stdout + completed.stderr
    assert completed.returncode == 0, output
    assert not re.search(r"^\s*(Warning|Error)", output, re.MULTILINE), output
    return completed.stdout


def sections_of(text: str) -> dict[str, str]:
    parts = re.split(r"^== (.+)$", text, flags=re.MULTILINE)
    sections = dict(zip(parts[1::2], parts[2::2]))
    assert "end" in sections, f"OpenSTA stopped early:\n{text}"
    return sections


def path_rows(body: str, name: str) -> dict[str, float]:
    """Slew and time per pin, and the arrival, of one path report"""
    rows = {pin: (float(slew), float(time)) for slew, _, time, pin
            in re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+[v^]\s+(\S+) \(", body, re.MULTILINE)}
    arrival = re.search(r"^\s*(\S+)\s+data arrival time", body, re.MULTILINE)
    assert arrival and {"stage1/Y", "stage2/Y", "out"} <= rows.keys(), f"unparsed path report:\n{body}"
    return {f"{name} stage1/Y slew": rows["stage1/Y"][0], f"{name} stage1/Y time": rows["stage1/Y"][1],
            f"{name} stage2/Y slew": rows["stage2/Y"][0], f"{name} out slew": rows["out"][0],
            f"{name} arrival": float(arrival.group(1))}


def parse(text: str) -> dict[str, float]:
    sections = sections_of(text)

    # read slew and time per pin from the path reports
    reported = {}
    for edge in ("rise", "fall"):
        reported.update(path_rows(sections[f"path {edge}"], f"{edge} input:"))

    # read the late arrival moments at out, whose edge is the input's after two inverters
    number = r"(-?[\d.]+)"
    moments = number + r"\[" + number + "," + number + "," + number + r"\]"
    found = re.findall(r"\b([rf]) " + moments + ":" + moments, sections["moments"])
    assert len(found) == 2, f"unparsed arrival report:\n{sections['moments']}"
    for letter, *values in found:
        edge = {"r": "rise", "f": "fall"}[letter]
        for moment, value in zip(("nominal", "mean_shift", "std_dev", "skewness"), values[4:]):
            reported[f"{edge} input: arrival {moment}"] = float(value)
    return reported


def parse_paths(text: str) -> dict[str, float]:
    sections = sections_of(text)

    # read slew and time per pin from the max and min path reports
    reported = {}
    for path in ("max", "min"):
        for edge in ("rise", "fall"):
            reported.update(path_rows(sections[f"path {path} {edge}"], f"{edge} input: {path}"))

    # read the min and max arrival at out, one sigma in normal mode and three moments in skew_normal
    number = r"(-?[\d.]+)"
    found = re.findall(r"\b([rf]) " + number + r"\[([^]]*)\]:" + number + r"\[([^]]*)\]", sections["moments"])
    assert len(found) == 2, f"unparsed arrival report:\n{sections['moments']}"
    for letter, *values in found:
        edge = {"r": "rise", "f": "fall"}[letter]
        for path, nominal, spread in (("min", *values[:2]), ("max", *values[2:])):
            spread = [float(value) for value in spread.split(",")]
            names = {1: ("sigma",), 3: ("mean_shift", "std_dev", "skewness")}.get(len(spread))
            assert names, f"unparsed arrival report:\n{sections['moments']}"
            reported[f"{edge} input: {path} arrival nominal"] = float(nominal)
            for moment, value in zip(names, spread):
                reported[f"{edge} input: {path} arrival {moment}"] = value
    return reported


def worst_miss(reported, values) -> tuple[float, str]:
    assert values.keys() <= reported.keys(), f"not reported: {sorted(values.keys() - reported.keys())}"
    return max((abs(reported[name] - values[name]), name) for name in values)


def without_moments(path: Path, copy: Path) -> Path:
    """Copy of a written Liberty with its moment tables taken out and its sigma tables kept"""
    text = path.read_text()
    kept, removed = re.subn(r"\n *ocv_(std_dev|mean_shift|skewness)_\w+ \(\"\w+\"\) \{\n.*?\n *\}", "", text,
                            flags=re.DOTALL)
    sigmas = len(re.findall(r"^\s*ocv_sigma_\w+ \(", kept, re.MULTILINE))
    print(f"{path.name}: {removed} moment tables taken out, {sigmas} sigma tables kept")
    assert removed and removed == 3 * sigmas // 2, f"{path}: {removed} moment tables beside {sigmas} sigma tables"
    assert not re.search(r"ocv_(std_dev|mean_shift|skewness)", kept), f"{path}: a moment table is left"
    copy.write_text(kept)
    return copy


def write_chain(folder: Path) -> Path:
    kit = load_kit("sky130A")
    return liberty.write(folder / "lvf.lib", "lvf", "tt_025C_1v80", 1.8, 25, kit.header, kit.units, CHAIN, "test")


def check_paths(reported, values, wrong: dict):
    """Fail where a reported figure misses the hand calculation, or where a wrong reading of the
    tables lies within the tolerance of what OpenSTA reported"""
    for name, value in values.items():
        miss = abs(reported[name] - value)
        print(f"  {name}: OpenSTA {reported[name]:.6f}, hand {value:.6f}, miss {miss:.1e}")
        assert miss <= TOLERANCE, name
    for label, other in wrong.items():
        miss, name = worst_miss(reported, other)
        arrival = max(abs(reported[key] - other[key]) for key in other if key.endswith(" arrival"))
        print(f"  {label}: misses by {miss:.2e} ({name}), the arrival by {arrival:.2e}")
        assert miss > TOLERANCE, label


@pytest.mark.parametrize("quantile", [3.0, 0.0])
@pytest.mark.parametrize("slew, load", POINTS)
def test_opensta_arrival_matches_the_written_lvf_tables(tmp_path, slew, load, quantile):
    kit = load_kit("sky130A")
    path = liberty.write(tmp_path / "lvf.lib", "lvf", "tt_025C_1v80", 1.8, 25, kit.header, kit.units, CHAIN, "test")

    # check that every lookup lies off the index
    for edge in ("rise", "fall"):
        for position, stage in enumerate(hand(slew, load, edge)):
            print(f"{edge} input, stage {position + 1}: slew {stage['input_slew']:.6f} load {stage['load']:.6f} "
                  f"output {stage['output']}")
            assert min(abs(stage["input_slew"] - s) for s in SLEWS) > 1e-3
            assert min(abs(stage["load"] - l) for l in LOADS) > 1e-4

    # compare OpenSTA with the hand calculation
    reported = parse(run_sta(path, slew, load, quantile, tmp_path))
    values = expected(slew, load, quantile)
    print(f"input slew {slew} ns, output load {load} pF, quantile {quantile}")
    for name, value in values.items():
        miss = abs(reported[name] - value)
        print(f"  {name}: OpenSTA {reported[name]:.6f}, hand {value:.6f}, miss {miss:.1e}")
        assert miss <= TOLERANCE, name
    if quantile == 0.0:
        return

    # check that a wrong reading of the tables misses by more than the tolerance
    variants = {f"stage {position + 1} {quantity} std_dev doubled": {"doubled": (position, quantity)}
                for position in (0, 1) for quantity in ("delay", "slew")}
    variants.update({"edges swapped": {"swap_edges": True}, "sense swapped": {"sense": "positive_unate"},
                     "mean slew propagated": {"propagate": "mean"}, "late slew propagated": {"propagate": "late"},
                     "skewness left out": {"skewness": False}, "late sigma read as std_dev": {"std_dev": "late_sigma"},
                     "early sigma read as std_dev": {"std_dev": "early_sigma"}})
    for label, variant in variants.items():
        wrong = expected(slew, load, quantile, **variant)
        miss, name = worst_miss(reported, wrong)
        arrival = max(abs(reported[f"{edge} input: arrival"] - wrong[f"{edge} input: arrival"]) for edge in OTHER)
        print(f"  {label}: misses by {miss:.2e} ({name}), the arrival by {arrival:.2e}")
        assert miss > TOLERANCE, label


@pytest.mark.parametrize("slew, load", POINTS)
def test_without_skewness_the_arrival_is_nominal_plus_shifts_plus_three_sigma(tmp_path, monkeypatch, slew, load):
    chain = [inverter("lvf_inv_1", 1.0, (0.0019, 0.0017), skewed=False),
             inverter("lvf_inv_2", 1.6, (0.0021, 0.0018), skewed=False)]
    monkeypatch.setattr(sys.modules[__name__], "CHAIN", chain)
    kit = load_kit("sky130A")
    path = liberty.write(tmp_path / "lvf.lib", "lvf", "tt_025C_1v80", 1.8, 25, kit.header, kit.units, chain, "test")
    reported = parse(run_sta(path, slew, load, 3.0, tmp_path))
    for edge in ("rise", "fall"):
        stages = [stage["delay"] for stage in hand(slew, load, edge)]
        by_hand = (sum(stage.nominal for stage in stages) + sum(stage.mean_shift for stage in stages)
                   + 3.0 * math.sqrt(sum(stage.std_dev ** 2 for stage in stages)))
        print(f"{edge} input: OpenSTA {reported[f'{edge} input: arrival']:.6f}, nominal plus shifts plus three "
              f"root-sum-square sigma {by_hand:.6f}")
        assert abs(reported[f"{edge} input: arrival"] - by_hand) <= TOLERANCE


@pytest.mark.parametrize("slew, load", POINTS)
def test_normal_mode_reads_std_dev_on_both_paths_beside_moment_tables(tmp_path, slew, load):
    path = write_chain(tmp_path)
    reported = parse_paths(run_sta(path, slew, load, 3.0, tmp_path, "paths.tcl", "normal"))
    print(f"normal mode with moment tables, input slew {slew} ns, output load {load} pF")
    check_paths(reported, expected_paths(slew, load, "normal", "std_dev"), {
        "early and late sigma read": expected_paths(slew, load, "normal", "sigma"),
        "mean shift added": expected_paths(slew, load, "normal", "std_dev", mean_shift=True),
        "no spread": expected_paths(slew, load, "normal", "none")})


@pytest.mark.parametrize("slew, load", POINTS)
def test_skew_normal_mode_applies_no_spread_from_sigma_tables_alone(tmp_path, slew, load):
    path = without_moments(write_chain(tmp_path), tmp_path / "sigmas.lib")
    reported = parse_paths(run_sta(path, slew, load, 3.0, tmp_path, "paths.tcl", "skew_normal"))
    print(f"skew_normal mode with sigma tables alone, input slew {slew} ns, output load {load} pF")
    check_paths(reported, expected_paths(slew, load, "skew_normal", "none"), {
        "early and late sigma read": expected_paths(slew, load, "skew_normal", "sigma")})


@pytest.mark.parametrize("slew, load", POINTS)
def test_normal_mode_reads_late_sigma_on_max_and_early_on_min_paths_without_moment_tables(tmp_path, slew, load):
    path = without_moments(write_chain(tmp_path), tmp_path / "sigmas.lib")
    reported = parse_paths(run_sta(path, slew, load, 3.0, tmp_path, "paths.tcl", "normal"))
    print(f"normal mode with sigma tables alone, input slew {slew} ns, output load {load} pF")
    wrong = {"early and late swapped": expected_paths(slew, load, "normal", "sigma", swapped=True),
             "std_dev read": expected_paths(slew, load, "normal", "std_dev"),
             "mean shift added": expected_paths(slew, load, "normal", "sigma", mean_shift=True)}
    wrong.update({f"stage {position + 1} {quantity} sigma doubled":
                  expected_paths(slew, load, "normal", "sigma", doubled=(position, quantity))
                  for position in (0, 1) for quantity in ("delay", "slew")})
    check_paths(reported, expected_paths(slew, load, "normal", "sigma"), wrong)


def test_without_moments_refuses_a_liberty_without_moment_tables(tmp_path):
    path = without_moments(write_chain(tmp_path), tmp_path / "sigmas.lib")
    print("taking the moment tables out of a copy that has none")
    with pytest.raises(AssertionError):
        without_moments(path, tmp_path / "again.lib")


def test_parse_paths_refuses_a_garbled_arrival_line(tmp_path):
    text = run_sta(write_chain(tmp_path), 0.07, 0.02, 3.0, tmp_path, "paths.tcl", "normal")
    for wrong, right in (("data arival time", "data arrival time"), ("] ", "]:"), ("[0.1,", "[")):
        print(f"parsing the report with '{right}' changed to '{wrong}'")
        with pytest.raises(AssertionError):
            parse_paths(text.replace(right, wrong, 1))


def test_parse_refuses_a_report_cut_short():
    text = "== path rise\n== path fall\n== moments\n"
    with pytest.raises(AssertionError):
        parse(text)


def test_parse_refuses_a_garbled_arrival_line(tmp_path):
    kit = load_kit("sky130A")
    path = liberty.write(tmp_path / "lvf.lib", "lvf", "tt_025C_1v80", 1.8, 25, kit.header, kit.units, CHAIN, "test")
    text = run_sta(path, 0.07, 0.02, 3.0, tmp_path)
    for wrong, right in (("data arival time", "data arrival time"), ("] ", "]:")):
        print(f"parsing the report with '{right}' changed to '{wrong}'")
        with pytest.raises(AssertionError):
            parse(text.replace(right, wrong, 1))


def test_sta_run_fails_on_a_missing_liberty(tmp_path):
    print("running OpenSTA on a Liberty that is not there")
    with pytest.raises(AssertionError):
        run_sta(tmp_path / "missing.lib", 0.07, 0.02, 3.0, tmp_path)


def test_moments_sum_skewness_through_third_moments():
    first, second = Moments(1.0, 0.1, 0.3, 0.2), Moments(2.0, -0.05, 0.4, -0.1)
    for stages in ([first, second], [second, first]):
        combined = total(stages)
        print(combined)
        assert combined.std_dev == pytest.approx(0.5)
        assert combined.skewness == pytest.approx((0.2 * 0.027 - 0.1 * 0.064) / 0.125)
        assert combined.value(3.0) == pytest.approx(3.05 + 0.5 * (3.0 + combined.skewness * 8.0 / 6.0))
    assert replace(first, std_dev=0.0).value(3.0) == pytest.approx(1.1)
