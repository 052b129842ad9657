"""Run outputs"""

import dataclasses
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from bisdat import characterise, config, decks, flow, grid, liberty
from bisdat.kit import load_kit

import fakespice


class FakeRun:
    """Stands in for the ngspice stages with a plane of delays, so that only the outputs are tested"""

    def __init__(self, config, kit, build, workers, progress):
        self.config = config
        self.kit = kit
        self.unscaled = {}
        self.ratios = {(variant, supply): {"rise": 1.0, "fall": 1.0}
                       for variant in config.variants for supply in config.supplies}
        self.fo4 = {(variant, supply): {"rise": 0.02 / supply, "fall": 0.01 / supply}
                    for variant in config.variants for supply in set(config.supplies) | {1.8}}
        self.fo4_delays = {key: {"rise": 0.3 * value["rise"], "fall": 0.7 * value["fall"]}
                           for key, value in self.fo4.items()}
        self.subckts = {}

    def write_netlists(self):
        pass

    def scale_slews(self):
        pass

    def characterise_arcs(self):
        tables = []
        for supply in self.config.supplies:
            table_grid = grid.Grid([0.01, 0.1], [0.001, 0.01])
            for s, l in table_grid.points():
                table_grid.measured[grid.key(s, l)] = (0.02 + s + 10 * l, 0.01 + 20 * l)
            tables.append(characterise.Table("INV", "baseline", "sky130_fd_sc_hd__inv_1",
                                             decks.Arc("A", "Y", (), "negative_unate"), "rise", supply,
                                             self.config.temperature, table_grid, "ok"))
            other = grid.Grid(table_grid.slews, table_grid.loads, dict(table_grid.measured))
            tables.append(characterise.Table("INV", "baseline", "sky130_fd_sc_hd__inv_1",
                                             decks.Arc("A", "Y", (), "negative_unate"), "fall", supply,
                                             self.config.temperature, other, "ok"))
        return tables

    def characterise_pins(self):
        return {(supply, "sky130_fd_sc_hd__inv_1"): {"capacitance": {"A": (0.002, 0.0021)},
                                                     "leakage": [("!A", 0.001), ("A", 0.003)],
                                                     "failed": []}
                for supply in self.config.supplies}

    def models(self, tables, pins):
        return characterise.Run.models(self, tables, pins)

    def characterise_spread(self, models, misses):
        for by_name in models.values():
            for model in by_name.values():
                for table in model.tables:
                    moments = {}
                    for figure, column in (("delay", 0), ("slew", 1)):
                        values = table.grid.table(column)
                        moments[figure] = {"std_dev": [[0.05 * value for value in row] for row in values],
                                           "mean_shift": [[0.01 * value for value in row] for row in values],
                                           "skewness": [[0.2 for _ in row] for row in values],
                                           "early_sigma": [[0.04 * value for value in row] for row in values],
                                           "late_sigma": [[0.07 * value for value in row] for row in values]}
                    table.lvf = moments
        return []


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setattr(flow, "Run", FakeRun)


def write_config(path: Path, supplies, cells='["INV"]', more="") -> Path:
    path.write_text(f'cells = {cells}\nvariants = ["baseline"]\nsupplies = {supplies}\n{more}')
    return path


def test_rerun_with_fewer_supplies_leaves_no_stale_liberty(tmp_path, fake):
    build = tmp_path / "build"
    (build / "cache").mkdir(parents=True)
    (build / "cache" / "kept.json").write_text("{}")
    flow.run(write_config(tmp_path / "two.toml", [1.8, 0.6]), build, 1, False)
    assert sorted(p.name for p in (build / "lib").iterdir()) == ["bisdat_tt_025C_0v60.lib",
                                                                 "bisdat_tt_025C_1v80.lib"]
    assert 'name = "tt_025C_0v60"' in (build / "corners" / "bisdat.corners.toml").read_text()

    flow.run(write_config(tmp_path / "one.toml", [1.8]), build, 1, False)
    assert [p.name for p in (build / "lib").iterdir()] == ["bisdat_tt_025C_1v80.lib"]
    corners = (build / "corners" / "bisdat.corners.toml").read_text()
    assert "0v60" not in corners and "tt_025C_1v80" not in corners
    assert (build / "cache" / "kept.json").exists()


def test_corner_names():
    assert characterise.corner_name(1.8, 25) == "tt_025C_1v80"
    assert characterise.corner_name(0.6, 25) == "tt_025C_0v60"
    assert characterise.corner_name(0.55, -40) == "tt_n40C_0v55"
    assert characterise.corner_name(0.3, 125) == "tt_125C_0v30"


def test_supplies_5_mv_apart_get_their_own_corners():
    names = [characterise.corner_name(supply, 25) for supply in (0.455, 0.46, 0.465, 1.805, 0.001)]
    assert names == ["tt_025C_0v455", "tt_025C_0v46", "tt_025C_0v465", "tt_025C_1v805", "tt_025C_0v001"]


def test_liberty_tables_and_header(tmp_path, fake):
    build = tmp_path / "build"
    flow.run(write_config(tmp_path / "one.toml", [1.8]), build, 1, False)
    library = parse_liberty((build / "lib" / "bisdat_tt_025C_1v80.lib").read_text())
    print(f"read back {library.args[0]}")
    assert text(library.args[0]) == "bisdat_tt_025C_1v80"
    assert library["nom_voltage"] == 1.8 and library["slew_derate_from_library"] == 1.0
    assert text(library.get_groups("normalized_driver_waveform")[0]["driver_waveform_name"]) == "ramp"
    [cell] = library.get_groups("cell")
    assert cell["area"] == pytest.approx(3.7536)  # LEF 1.38 um by 2.72 um
    assert cell["cell_leakage_power"] == 0.002
    assert [(text(group["when"]), group["value"]) for group in cell.get_groups("leakage_power")] == [
        ("!A", 0.001), ("A", 0.003)]
    [pin] = [pin for pin in cell.get_groups("pin") if text(pin["direction"]) == "input"]
    assert (pin["rise_capacitance"], pin["fall_capacitance"], pin["capacitance"]) == (0.002, 0.0021, 0.00205)

    # cell_rise is 0.02 + slew + 10 load: 0.04 at the first corner, 0.22 at the last
    assert rise_table(cell).flatten().tolist() == pytest.approx([0.04, 0.13, 0.13, 0.22])


def test_driver_waveform_is_the_kit_ramp():
    header = load_kit("sky130A").header
    waveforms = liberty.driver_waveforms([0.3], header)
    assert waveforms["rise"] is waveforms["fall"]
    assert waveforms["rise"]["name"] == "ramp" and waveforms["rise"]["times"] == '"0, 0.25, 0.5"'


def test_driver_waveform_per_edge_when_thresholds_differ():
    header = dataclasses.replace(load_kit("sky130A").header, slew_lower_threshold_pct_fall=30.0,
                                 slew_upper_threshold_pct_fall=70.0)
    waveforms = liberty.driver_waveforms([0.3], header)
    assert (waveforms["rise"]["name"], waveforms["rise"]["times"]) == ("ramp_rise", '"0, 0.25, 0.5"')
    assert (waveforms["fall"]["name"], waveforms["fall"]["times"]) == ("ramp_fall", '"0, 0.375, 0.75"')


def test_miss_labels_name_the_run_temperature(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "Run", FailingRun)
    build = tmp_path / "build"
    flow.run(write_config(tmp_path / "cold.toml", [1.8], more="temperature = -40\n"), build, 1, False)
    misses = (build / "report" / "misses.txt").read_text()
    assert misses.startswith("sky130_fd_sc_hd__inv_1/tt_n40C_1v80: sky130_fd_sc_hd__inv_1/A->Y/fall/tt_n40C_1v80:")
    assert "025C" not in misses


class FailingRun(FakeRun):
    """The first table of the run, at its first supply, fails as a killed run"""

    def characterise_arcs(self):
        tables = super().characterise_arcs()
        tables[0].status, tables[0].note = "fail", "ngspice run failed after 3 longer and finer runs: exit status -9"
        return tables


class PicoRun(FakeRun):
    """The same plane of delays in ps and fF"""

    def characterise_arcs(self):
        return [scaled(table, 1000.0) for table in super().characterise_arcs()]

    def characterise_pins(self):
        return {key: {"capacitance": {"A": (2.0, 2.1)}, "leakage": entry["leakage"], "failed": []}
                for key, entry in super().characterise_pins().items()}


def test_a_failing_cell_is_listed_in_the_summary_and_left_out(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "Run", FailingRun)
    build = tmp_path / "build"
    flow.run(write_config(tmp_path / "two.toml", [1.8, 0.6]), build, 1, False)
    assert [path.name for path in (build / "lib").iterdir()] == ["bisdat_tt_025C_0v60.lib"]
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "bisdat: wrote build/lib/bisdat_tt_025C_0v60.lib with 1 cells"
    assert out[1].startswith("bisdat: left out bisdat:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present: ") \
        and "-9" in out[1]
    assert out[2] == "bisdat: left out bisdat:liberty:tt_025C_1v80/present: no cell characterised, corner not written"
    assert out[3] == "bisdat: lowest supply of sky130_fd_sc_hd__inv_1: 0.600 V (left out above it at 1.800 V)"
    assert out[-2] == "bisdat: report in build/report/summary.md"
    assert out[-1].startswith("bisdat: done in ") and " s of ngspice CPU time in " in out[-1]


def test_summary_names_each_liberty_with_its_cell_count(tmp_path, fake, capsys):
    build = tmp_path / "build"
    flow.run(write_config(tmp_path / "two.toml", [1.8, 0.6]), build, 1, False)
    out = capsys.readouterr().out.splitlines()
    assert out[:3] == ["bisdat: wrote build/lib/bisdat_tt_025C_1v80.lib with 1 cells",
                       "bisdat: wrote build/lib/bisdat_tt_025C_0v60.lib with 1 cells",
                       "bisdat: lowest supply of sky130_fd_sc_hd__inv_1: 0.600 V"]


def test_liberty_names_the_configuration_inside_the_project(tmp_path, fake, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "configs").mkdir()
    flow.run(write_config(tmp_path / "configs" / "one.toml", [1.8]), tmp_path / "build", 1, False)
    text = (tmp_path / "build" / "lib" / "bisdat_tt_025C_1v80.lib").read_text()
    assert text.splitlines()[0].endswith("configuration configs/one.toml */")
    assert str(tmp_path) not in text
    assert "Configuration configs/one.toml," in (tmp_path / "build" / "report" / "summary.md").read_text()

    # the packaged default is named by its place in the package
    assert config.read(None)[1] == "bisdat/configs/default.toml"


def test_liberty_in_ps_and_ff_carries_the_same_tables(tmp_path, fake, monkeypatch):
    build = tmp_path / "build"
    flow.run(write_config(tmp_path / "one.toml", [1.8]), build, 1, False)
    in_ns = (build / "lib" / "bisdat_tt_025C_1v80.lib").read_text()

    # the same plane of delays in ps and ff, from a kit header in those units
    kit = load_kit("sky130A")
    header = dataclasses.replace(kit.header, time_unit="1ps", capacitive_load_unit=(1.0, "ff"))
    units = kit.units.__class__.from_header(header)
    monkeypatch.setattr(flow, "load_kit", lambda name: dataclasses.replace(kit, header=header, units=units))
    monkeypatch.setattr(flow, "Run", PicoRun)
    flow.run(write_config(tmp_path / "one.toml", [1.8]), build, 1, False)
    in_ps = parse_liberty((build / "lib" / "bisdat_tt_025C_1v80.lib").read_text())
    print(f"read back in {in_ps['time_unit']} and {in_ps['capacitive_load_unit']}")
    assert text(in_ps["time_unit"]) == "1ps" and in_ps["capacitive_load_unit"] == [1.0, "ff"]
    [cell] = in_ps.get_groups("cell")
    assert rise_table(cell).flatten().tolist() == pytest.approx([40, 130, 130, 220])
    [pin] = [pin for pin in cell.get_groups("pin") if text(pin["direction"]) == "input"]
    assert pin["rise_capacitance"] == 2
    assert in_ps["nom_voltage"] == 1.8


def text(value) -> str:
    """A parsed Liberty name or string without its quotes"""
    return str(getattr(value, "value", value))


def rise_table(cell):
    [output] = [pin for pin in cell.get_groups("pin") if text(pin["direction"]) == "output"]
    return output.get_groups("timing")[0].get_groups("cell_rise")[0].get_array("values")


def scaled(table, factor):
    measured = {grid.key(s * factor, l * factor): (delay * factor, slew * factor)
                for (s, l), (delay, slew) in table.grid.measured.items()}
    table.grid = grid.Grid([s * factor for s in table.grid.slews], [l * factor for l in table.grid.loads], measured)
    return table


class KilledRun(fakespice.SpiceRun):
    """Every NAND2 arc run, and the INV arc runs at 0.6 V, killed; the rest answered from formulas"""

    spice = fakespice.Spice(error=lambda deck: "ngspice exit status -9\nKilled" if deck.name.startswith("arc-") and (
        "nand2" in deck.name or "0v600" in deck.name) else None)


def test_a_failing_table_through_the_run_leaves_its_cell_and_empty_corner_out(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "Run", KilledRun)
    build = tmp_path / "build"
    flow.run(write_config(tmp_path / "two.toml", [1.8, 0.6], cells='["INV", "NAND2"]'), build, 1, False)
    misses = (build / "report" / "misses.txt").read_text().splitlines()
    print("\n".join(misses))

    # the INV alone at 1.8 V, and no Liberty at 0.6 V
    assert [path.name for path in (build / "lib").iterdir()] == ["bisdat_tt_025C_1v80.lib"]
    library = parse_liberty((build / "lib" / "bisdat_tt_025C_1v80.lib").read_text())
    assert [text(cell.args[0]) for cell in library.get_groups("cell")] == ["sky130_fd_sc_hd__inv_1"]
    # the empty corner stands without a lib, which signoff reports as that corner left out
    corners = (build / "corners" / "bisdat.corners.toml").read_text()
    assert corners.count("[[corner]]") == 1 and 'name = "tt_025C_0v60"' in corners and "lib =" not in corners
    assert (build / "report" / "pending-rows.txt").read_text().splitlines() == [
        "bisdat:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present  sky130_fd_sc_hd__nand2_1/A->Y/fall/tt_025C_1v80: "
        "ngspice run failed after 3 longer and finer runs: ngspice exit status -9 | Killed (and 3 more)",
        "bisdat:liberty:tt_025C_0v60/present  no cell characterised, corner not written"]

    # each failed table by name, then the corner left empty
    assert sorted({line.split(": ")[0] for line in misses}) == [
        "sky130_fd_sc_hd__inv_1/tt_025C_0v60", "sky130_fd_sc_hd__nand2_1/tt_025C_0v60",
        "sky130_fd_sc_hd__nand2_1/tt_025C_1v80", "tt_025C_0v60"]
    assert "sky130_fd_sc_hd__nand2_1/tt_025C_1v80: sky130_fd_sc_hd__nand2_1/B->Y/rise/tt_025C_1v80: ngspice run " \
           "failed after 3 longer and finer runs: ngspice exit status -9 | Killed" in misses
    assert len([line for line in misses if line.startswith("sky130_fd_sc_hd__nand2_1/tt_025C_1v80")]) == 4
    assert misses[-1] == "tt_025C_0v60: no cell characterised, corner not written"


def test_pending_rows_name_each_cell_and_corner_left_out_once():
    misses = [("sky130_fd_sc_hd__inv_1", "tt_025C_0v30", "inv_1/A->Y/rise/tt_025C_0v30: delay misses: 7.80 ps"),
              ("sky130_fd_sc_hd__inv_1", "tt_025C_0v30", "inv_1/A->Y/fall/tt_025C_0v30: slew misses: 3.10 ps"),
              ("bisdat_svt__inv_1", "tt_025C_0v30", "bisdat_svt__inv_1/A->Y/rise/tt_025C_0v30: 9.1 ps"),
              ("", "tt_025C_0v25", "no cell characterised, corner not written")]
    assert flow.pending_rows(misses) == [
        "bisdat:liberty:sky130_fd_sc_hd__inv_1/tt_025C_0v30/present  inv_1/A->Y/rise/tt_025C_0v30: delay misses: "
        "7.80 ps (and 1 more)",
        "bisdat:liberty:bisdat_svt__inv_1/tt_025C_0v30/present  bisdat_svt__inv_1/A->Y/rise/tt_025C_0v30: 9.1 ps",
        "bisdat:liberty:tt_025C_0v25/present  no cell characterised, corner not written"]


def test_lowest_supply_and_the_supplies_left_out_above_it():
    run = config.Config(cells=["INV", "NAND2"], variants=["baseline"], supplies=[0.3, 1.8, 0.6, 0.45])
    inv, nand2 = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"
    # the INV misses at 0.45 V but is written again at 0.3 V; the NAND2 misses at the top only
    written = {1.8: {inv: 1}, 0.6: {inv: 1, nand2: 1}, 0.45: {nand2: 1}, 0.3: {inv: 1}}
    lowest = flow.lowest_supplies(run, written)
    assert lowest == {inv: (0.3, [0.45]), nand2: (0.45, [1.8])}
    assert flow.supply_text(lowest[inv]) == "0.300 V (left out above it at 0.450 V)"
    written[0.45][inv] = 1
    assert flow.lowest_supplies(run, written)[inv] == (0.3, [])
    assert flow.lowest_supplies(run, {1.8: {}, 0.6: {}, 0.45: {}, 0.3: {}})[inv] == (None, [])
    assert flow.supply_text((None, [])) == "none"


def test_report_holds_the_fanout_of_four_curve_and_the_lowest_supply(tmp_path, fake):
    build = tmp_path / "build"
    flow.run(write_config(tmp_path / "two.toml", [1.8, 0.6]), build, 1, False)
    rows = (build / "report" / "fo4.csv").read_text().splitlines()
    print("\n".join(rows))
    assert rows[0].startswith("# Generated by bisdat run")
    # delays 0.3 and 0.7 times the slews 0.02 / V and 0.01 / V, in ns
    assert rows[1:] == ["variant,supply_v,delay_rise_ns,delay_fall_ns,slew_rise_ns,slew_fall_ns,reason",
                        "baseline,1.800,0.00333333,0.00388889,0.0111111,0.00555556,",
                        "baseline,0.600,0.01,0.0116667,0.0333333,0.0166667,"]
    report = (build / "report" / "summary.md").read_text()
    assert "| baseline | 0.600 | 0.01 | 0.01167 | 0.03333 | 0.01667 |" in report
    assert "| sky130_fd_sc_hd__inv_1 | 0.600 V |  |" in report
    assert "0 ngspice runs and 0 cache hits." in report
    assert (build / "report" / "pending-rows.txt").read_text() == ""


class UnscaledRun(FakeRun):
    """The baseline chain never settles at 0.6 V"""

    def __init__(self, *arguments):
        super().__init__(*arguments)
        del self.fo4["baseline", 0.6], self.fo4_delays["baseline", 0.6], self.ratios["baseline", 0.6]
        self.unscaled["baseline", 0.6] = "fanout-of-four run failed 4 times: exit status -9 | Killed"

    def characterise_arcs(self):
        return [table for table in super().characterise_arcs() if table.supply != 0.6]


def test_a_chain_that_failed_stands_in_the_curve_with_its_reason(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "Run", UnscaledRun)
    build = tmp_path / "build"
    flow.run(write_config(tmp_path / "two.toml", [1.8, 0.6]), build, 1, False)
    assert (build / "report" / "fo4.csv").read_text().splitlines()[-1] == \
        'baseline,0.600,,,,,"fanout-of-four run failed 4 times: exit status -9 | Killed"'
    report = (build / "report" / "summary.md").read_text()
    assert "| baseline | 0.600 | fanout-of-four run failed 4 times: exit status -9 \\| Killed | | | |" in report
    assert "| sky130_fd_sc_hd__inv_1 | 1.800 V |  |" in report

    # the corner with no Liberty stands alone, because signoff judges no cell there
    assert (build / "report" / "pending-rows.txt").read_text().splitlines() == [
        "bisdat:liberty:tt_025C_0v60/present  no cell characterised, corner not written"]


def test_simulation_time_counts_the_loading_share_over_the_runs_that_printed_it():
    counts = {"runs": 2, "hits": 0, "cpu": 19.0, "wall": 20.0, "load": 4.0, "loaded_wall": 10.0, "unloaded": 1}
    text = flow.simulation_text(counts)
    print(text)
    assert "was 4 s of their 10 s elapsed, a share of 40.0 %" in text and "1 runs printed no loading time" in text
    none = flow.simulation_text({"runs": 3, "hits": 2, "cpu": 9.0, "wall": 9.5, "load": 0.0, "loaded_wall": 0.0,
                                 "unloaded": 3})
    assert "its share is not known" in none and "Cache hits hold no times" in none
