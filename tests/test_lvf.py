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
        table.lvf = {quantity: {"std_dev": share(shape[quantity]["std_dev"], nominal[quantity]),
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
         skewness=True) -> list[dict]:
    """Each stage's input slew, load and delay and slew moments, looked up bilinearly in the tables
    that were written"""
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

        stage = {"input_slew": slew, "load": stage_load, "output": output}
        for quantity, column in (("delay", 0), ("slew", 1)):
            factor = 2.0 if doubled == (position, quantity) else 1.0
            moments = table.lvf[quantity]
            stage[quantity] = Moments(look(table.grid.table(column)), look(moments["mean_shift"]),
                                      factor * look(moments["std_dev"]),
                                      look(moments["skewness"]) if skewness else 0.0)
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


def run_sta(liberty_path: Path, slew: float, load: float, quantile: float, folder: Path) -> str:
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    environment = dict(os.environ, LVF_LIBERTY=str(liberty_path), LVF_NETLIST=str(CASES / "chain.v"),
                       LVF_SLEW=str(slew), LVF_LOAD=str(load), LVF_QUANTILE=str(quantile))
    completed = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(CASES / "arrival.tcl")],
                               cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    output = completed.stdout + completed.stderr
    assert completed.returncode == 0, output
    assert not re.search(r"^\s*(Warning|Error)", output, re.MULTILINE), output
    return completed.stdout


def parse(text: str) -> dict[str, float]:
    parts = re.split(r"^== (.+)$", text, flags=re.MULTILINE)
    sections = dict(zip(parts[1::2], parts[2::2]))
    assert "end" in sections, f"OpenSTA stopped early:\n{text}"

    # read slew and time per pin from the path reports
    reported = {}
    for edge in ("rise", "fall"):
        body = sections[f"path {edge}"]
        rows = {pin: (float(slew), float(time)) for slew, _, time, pin
                in re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+[v^]\s+(\S+) \(", body, re.MULTILINE)}
        arrival = re.search(r"^\s*(\S+)\s+data arrival time", body, re.MULTILINE)
        assert arrival and {"stage1/Y", "stage2/Y", "out"} <= rows.keys(), f"unparsed path report:\n{body}"
        reported[f"{edge} input: stage1/Y slew"] = rows["stage1/Y"][0]
        reported[f"{edge} input: stage1/Y time"] = rows["stage1/Y"][1]
        reported[f"{edge} input: stage2/Y slew"] = rows["stage2/Y"][0]
        reported[f"{edge} input: out slew"] = rows["out"][0]
        reported[f"{edge} input: arrival"] = float(arrival.group(1))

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


def worst_miss(reported, values) -> tuple[float, str]:
    return max((abs(reported[name] - values[name]), name) for name in values)


@pytest.mark.parametrize("quantile", [3.0, 0.0])
@pytest.mark.parametrize("slew, load", [(0.07, 0.02), (0.3, 0.035)])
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
                     "skewness left out": {"skewness": False}})
    for label, variant in variants.items():
        wrong = expected(slew, load, quantile, **variant)
        miss, name = worst_miss(reported, wrong)
        arrival = max(abs(reported[f"{edge} input: arrival"] - wrong[f"{edge} input: arrival"]) for edge in OTHER)
        print(f"  {label}: misses by {miss:.2e} ({name}), the arrival by {arrival:.2e}")
        assert miss > TOLERANCE, label


@pytest.mark.parametrize("slew, load", [(0.07, 0.02), (0.3, 0.035)])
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
