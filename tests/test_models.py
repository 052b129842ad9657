"""Cell models and the misses that keep a cell out of the Liberty"""

import pytest

from bisdat.characterise import arcs, models, pins
from bisdat.config import Config
from bisdat.kit import load_kit
from fakespice import SpiceRun, Spice

INV = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


def measured_run(kit, tmp_path, spice):
    """An INV run at 1.8 V whose arcs are measured on the kit's index and judged"""
    run = SpiceRun(Config(cells=["INV"], variants=["baseline"], supplies=[1.8]), kit, tmp_path, 1, False)
    run.spice = spice
    run.write_netlists()
    run.fo4 = {("baseline", 1.8): {"rise": 0.05, "fall": 0.04}}
    run.ratios = {("baseline", 1.8): {"rise": 1.0, "fall": 1.0}}
    return run, arcs.characterise_arcs(run)


def test_a_measured_cell_is_modelled_with_the_kit_area(kit, tmp_path):
    run, tables = measured_run(kit, tmp_path, Spice())
    cell_models, misses = models.models(run, tables, pins.characterise_pins(run))
    model = cell_models[1.8][INV]
    print(f"{model.name}: {len(model.tables)} tables, area {model.area}")
    assert misses == []
    assert model.area == pytest.approx(1.38 * 2.72)
    assert model.tables == tables
    assert model.capacitance == {"A": pytest.approx((0.002, 0.002))}


def test_a_table_that_fails_leaves_the_cell_out_and_names_the_output_edge(kit, tmp_path):
    # every copy of a rising input never settles, so the output's fall table fails
    spice = Spice(delay=lambda edge, slew, load: None if edge == "rise" else 1e-11)
    run, tables = measured_run(kit, tmp_path, spice)
    cell_models, misses = models.models(run, tables, pins.characterise_pins(run))
    print(misses)
    assert cell_models[1.8] == {}
    [(name, corner, reason)] = misses
    assert (name, corner) == (INV, "tt_025C_1v80")
    assert reason.startswith(f"{INV}/A->Y/fall/tt_025C_1v80: 85 points did not settle or resolve")


def test_a_pin_that_fails_leaves_the_cell_out(kit, tmp_path):
    spice = Spice(drop=lambda deck, name: name == "leak1")
    run, tables = measured_run(kit, tmp_path, spice)
    cell_models, misses = models.models(run, tables, pins.characterise_pins(run))
    print(misses)
    assert cell_models[1.8] == {}
    assert misses == [(INV, "tt_025C_1v80", "leakage A not measured")]
