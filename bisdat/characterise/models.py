"""Cell models from measured tables and pins"""

from dataclasses import dataclass, field

from bisdat import netlist
from bisdat.characterise.context import corner_name


@dataclass
class CellModel:
    name: str
    cell: str
    variant: str
    area: float
    inputs: tuple
    functions: dict
    capacitance: dict = field(default_factory=dict)   # pin -> (rise, fall) pF
    leakage: list = field(default_factory=list)       # (when, nW)
    tables: list = field(default_factory=list)


def models(context, tables: list, pins: dict) -> tuple[dict, list[tuple[str, str, str]]]:
    """Cell models per supply, and the misses (cell, corner, reason) that keep a cell out of
    the Liberty"""
    by_supply = {supply: {} for supply in context.config.supplies}
    misses = []
    for supply in context.config.supplies:
        corner = corner_name(supply, context.config.temperature)
        for cell in context.config.cells:
            kit_name, inputs, functions = netlist.CELLS[cell][:3]
            for variant in context.config.variants:
                name = netlist.liberty_name(cell, variant)
                if (variant, supply) in context.unscaled:
                    misses.append((name, corner, context.unscaled[variant, supply]))
                    continue
                own = [t for t in tables if t.name == name and t.supply == supply]
                entry = pins[(supply, name)]
                reasons = [f"{t.label}: {t.note}" for t in own if t.status != "ok"]
                reasons += entry["failed"]
                if reasons:
                    misses.extend((name, corner, reason) for reason in reasons)
                    continue
                by_supply[supply][name] = CellModel(
                    name, cell, variant, context.kit.area(kit_name), inputs, functions,
                    entry["capacitance"], entry["leakage"], own)
    return by_supply, misses
