"""Liberty units"""

import re
from dataclasses import dataclass
from decimal import Decimal

PREFIXES = {"": 0, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}

# Values that Liberty allows for each unit attribute
ALLOWED = {
    "time_unit": ("1ps", "10ps", "100ps", "1ns"),
    "voltage_unit": ("1mV", "10mV", "100mV", "1V"),
    "current_unit": ("1uA", "10uA", "100uA", "1mA", "1A"),
    "pulling_resistance_unit": ("1ohm", "10ohm", "100ohm", "1kohm"),
    "leakage_power_unit": ("1mW", "100uW", "10uW", "1uW", "100nW", "10nW", "1nW", "100pW", "10pW", "1pW"),
}
CAPACITANCE = {"ff": -15, "pf": -12}
UNIT = re.compile(r"(\d+)([kmunpf]?)(s|V|A|ohm|W)")


class UnitError(ValueError):
    pass


def scale(attribute: str, text: str) -> float:
    """SI value of one unit, e.g. 1e-12 for time_unit "1ps" """
    if text not in ALLOWED[attribute]:
        raise UnitError(f"{attribute} {text!r} is not a Liberty unit; allowed: {', '.join(ALLOWED[attribute])}")
    count, prefix, _ = UNIT.fullmatch(text).groups()
    return float(Decimal(count).scaleb(PREFIXES[prefix]))


@dataclass(frozen=True)
class Units:
    """SI value of one library unit of each quantity"""

    time: float
    voltage: float
    current: float
    resistance: float
    power: float
    capacitance: float

    @classmethod
    def from_header(cls, header) -> "Units":
        count, unit = header.capacitive_load_unit
        if unit.lower() not in CAPACITANCE:
            raise UnitError(f"capacitive_load_unit ({count:g}, {unit}) is not in ff or pf")
        if not count > 0:
            raise UnitError(f"capacitive_load_unit ({count:g}, {unit}) is not a positive multiple")
        return cls(
            time=scale("time_unit", header.time_unit),
            voltage=scale("voltage_unit", header.voltage_unit),
            current=scale("current_unit", header.current_unit),
            resistance=scale("pulling_resistance_unit", header.pulling_resistance_unit),
            power=scale("leakage_power_unit", header.leakage_power_unit),
            capacitance=float(Decimal(repr(count)).scaleb(CAPACITANCE[unit.lower()])),
        )

    def ps(self, time: float) -> float:
        """A time in library units, in picoseconds"""
        return time * self.time * 1e12

    def where(self, slew: float, load: float) -> str:
        """A table point in library units, for messages"""
        return f"slew {slew * self.time * 1e9:.4g} ns, load {load * self.capacitance * 1e12:.4g} pF"
