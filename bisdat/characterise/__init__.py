"""Nominal characterisation"""

from bisdat.characterise import arcs, models, pins, slews, stepcheck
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
