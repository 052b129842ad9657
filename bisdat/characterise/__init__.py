"""Nominal characterisation"""

from bisdat.characterise import arcs, heldout, models, montecarlo, pins, slews, stepcheck
from bisdat.characterise.arcs import ARC_PCT, ARC_PS, TARGET_PCT, TARGET_PS, Table
from bisdat.characterise.context import RETRIES, Context, corner_name
from bisdat.characterise.models import CellModel


class Run(Context):
    """The nominal stages in the order a run takes them"""

    def scale_slews(self):
        slews.scale_slews(self)

    def characterise_arcs(self) -> list[Table]:
        return arcs.characterise_arcs(self)

    def check_steps(self, tables: list[Table]):
        return stepcheck.check_steps(self, tables)

    def characterise_pins(self) -> dict:
        return pins.characterise_pins(self)

    def models(self, tables: list[Table], pin_data: dict):
        return models.models(self, tables, pin_data)

    def characterise_spread(self, cell_models: dict, misses: list):
        return montecarlo.characterise_spread(self, cell_models, misses)

    def check_sigma(self, tables: list[Table]):
        return heldout.check_sigma(self, tables)
