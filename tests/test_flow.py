"""Run outputs"""

from pathlib import Path

import pytest

from bisdat import characterise, decks, flow, grid, liberty


class FakeRun:
    """Stands in for the ngspice stages with a plane of delays, so that only the outputs are tested"""

    def __init__(self, config, kit, build, workers, progress):
        self.config = config
        self.kit = kit
        self.ratios = {(variant, supply): {"rise": 1.0, "fall": 1.0}
                       for variant in config.variants for supply in config.supplies}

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
                                             table_grid, "ok"))
            other = grid.Grid(table_grid.slews, table_grid.loads, dict(table_grid.measured))
            tables.append(characterise.Table("INV", "baseline", "sky130_fd_sc_hd__inv_1",
                                             decks.Arc("A", "Y", (), "negative_unate"), "fall", supply,
                                             other, "ok"))
        return tables

    def characterise_pins(self):
        return {(supply, "sky130_fd_sc_hd__inv_1"): {"capacitance": {"A": (0.002, 0.0021)},
                                                     "leakage": [("!A", 0.001), ("A", 0.003)],
                                                     "failed": []}
                for supply in self.config.supplies}

    def models(self, tables, pins):
        return characterise.Run.models(self, tables, pins)


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setattr(flow, "Run", FakeRun)


def write_config(path: Path, supplies) -> Path:
    path.write_text(f'cells = ["INV"]\nvariants = ["baseline"]\nsupplies = {supplies}\n')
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


def test_liberty_tables_and_header(tmp_path, fake):
    build = tmp_path / "build"
    flow.run(write_config(tmp_path / "one.toml", [1.8]), build, 1, False)
    text = (build / "lib" / "bisdat_tt_025C_1v80.lib").read_text()
    assert 'library ("bisdat_tt_025C_1v80")' in text
    assert "nom_voltage : 1.8;" in text and "slew_derate_from_library : 1.0;" in text
    assert 'driver_waveform_name : "ramp";' in text
    # cell_rise is 0.02 + slew + 10 load: 0.04 at the first corner, 0.22 at the last
    assert '"0.04, 0.13", \\\n                        "0.13, 0.22"' in text
    assert 'when : "!A";' in text and "value : 0.003;" in text
    assert "cell_leakage_power : 0.002;" in text
    assert "rise_capacitance : 0.002;" in text and "capacitance : 0.00205;" in text
    assert "area : 3.7536;" in text  # LEF 1.38 um by 2.72 um


def test_driver_waveform_is_the_kit_ramp():
    header = type("Header", (), {"slew_upper_threshold_pct_rise": 80.0, "slew_lower_threshold_pct_rise": 20.0,
                                 "slew_derate_from_library": 1.0})
    waveform = liberty.driver_waveform([0.3], header)
    assert waveform["times"] == '"0, 0.25, 0.5"'
