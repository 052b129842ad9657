"""Deck rendering"""

import itertools
from dataclasses import dataclass
from pathlib import Path

import jinja2

from bisdat.pool import Deck

GROUND_PORTS = ("VGND", "VNB")

# A Monte Carlo deck also reads each output at these shares of its transient, so that a sample
# whose output stopped short of the far rail is told apart from a slow one
LATE = 0.75
END = 0.999
POWER_PORTS = ("VPWR", "VPB")

_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("bisdat", "decks"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


@dataclass(frozen=True)
class Arc:
    """One input to one output, with the side inputs that sensitise it"""

    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    sense: str  # negative_unate or positive_unate

    def output_edge(self, input_edge: str) -> str:
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass(frozen=True)
class Setting:
    """What every deck of one run shares. Times and loads handed to the decks are in the
    library's units, which the decks turn into seconds and farads."""

    model_lib: Path
    temperature: float
    vdd: float
    header: object
    units: object

    def seconds(self, time: float) -> str:
        return number(time * self.units.time)

    def farads(self, load: float) -> str:
        return number(load * self.units.capacitance)

    def level(self, attribute: str) -> float:
        """A threshold of the header as a voltage"""
        return getattr(self.header, attribute) / 100.0 * self.vdd


def evaluate(function: str, state: dict[str, int]) -> int:
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expression, {"__builtins__": {}}, {k: bool(v) for k, v in state.items()})))


def arcs(inputs: tuple[str, ...], functions: dict[str, str]) -> list[Arc]:
    found = []
    for output, function in functions.items():
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(function, {**side, pin: 0})
                high = evaluate(function, {**side, pin: 1})
                if low == high:
                    continue
                sense = "positive_unate" if high > low else "negative_unate"
                found.append(Arc(pin, output, tuple(sorted(side.items())), sense))
    return found


def ramp_time(slew: float, header, edge: str) -> float:
    lower = getattr(header, f"slew_lower_threshold_pct_{edge}")
    upper = getattr(header, f"slew_upper_threshold_pct_{edge}")
    return slew * header.slew_derate_from_library / ((upper - lower) / 100.0)


def nodes(ports, index: int, levels: dict[str, str], output_node: str | None = None,
          power: str = "vdd") -> str:
    names = []
    for port in ports:
        if port in GROUND_PORTS:
            names.append("vss")
        elif port in POWER_PORTS:
            names.append(power)
        elif port in levels:
            names.append(levels[port])
        else:
            names.append(output_node or f"out{index}_{port}")
    return " ".join(names)


def number(value: float) -> str:
    return f"{value:.6g}"


def render(template: str, **values) -> str:
    return _environment.get_template(template).render(**values)


def arc_deck(name: str, setting: Setting, subckt, netlist: Path, arc: Arc,
             points: list[tuple[str, float, float]], t_start: float, stop: float, step: float,
             section: str = "tt", seed: int | None = None, options: tuple[str, ...] = ()) -> Deck:
    """points: (input edge, index slew, load), one copy each. A Monte Carlo deck takes the tt_mm
    section and a seed, and repeats one point once per sample."""
    header = setting.header
    vdd = setting.vdd
    copies = []
    for index, (edge, slew, load) in enumerate(points):
        out_edge = arc.output_edge(edge)
        levels = {pin: ("vdd" if level else "vss") for pin, level in arc.side}
        levels[arc.pin] = f"in{index}"
        lower = setting.level(f"slew_lower_threshold_pct_{out_edge}")
        upper = setting.level(f"slew_upper_threshold_pct_{out_edge}")
        copies.append({
            "index": index,
            "edge": edge,
            "slew": setting.seconds(slew),
            "load": setting.farads(load),
            "v_start": 0 if edge == "rise" else vdd,
            "v_end": vdd if edge == "rise" else 0,
            "t_start": setting.seconds(t_start),
            "t_end": setting.seconds(t_start + ramp_time(slew, header, edge)),
            "nodes": nodes(subckt.ports, index, levels, f"out{index}"),
            "input_level": number(setting.level(f"input_threshold_pct_{edge}")),
            "output_level": number(setting.level(f"output_threshold_pct_{out_edge}")),
            "input_edge": edge,
            "output_edge": out_edge,
            "slew_from": number(lower if out_edge == "rise" else upper),
            "slew_to": number(upper if out_edge == "rise" else lower),
        })
    text = _environment.get_template("arc.sp.j2").render(
        cell=subckt.name, pin=arc.pin, output=arc.output, vdd=vdd, copies=copies,
        model_lib=setting.model_lib, temperature=number(setting.temperature), netlist=netlist,
        subckt=subckt.name, step=setting.seconds(step), stop=setting.seconds(stop), section=section, seed=seed,
        late=setting.seconds(LATE * stop), end=setting.seconds(END * stop))
    return Deck(name, text, options)


def fo4_deck(name: str, setting: Setting, subckt, netlist: Path, slew: float, start: float,
             settle: float) -> Deck:
    """Three inverters, each loaded by four more; the input rises and then falls, each edge a
    ramp of the given index slew by its own thresholds"""
    rise_ramp = ramp_time(slew, setting.header, "rise")
    fall_ramp = ramp_time(slew, setting.header, "fall")
    chain = ["n0", "n1", "n2", "n3"]
    stage_nodes = [nodes(subckt.ports, 0, {"A": chain[k]}, chain[k + 1]) for k in range(3)]
    load_nodes = []
    for k, count in ((1, 3), (2, 3), (3, 4)):
        load_nodes += [nodes(subckt.ports, 0, {"A": chain[k]}, f"m{k}_{j}") for j in range(count)]
    rise_at = start
    fall_at = rise_at + rise_ramp + settle
    stop = fall_at + fall_ramp + settle
    return Deck(name, render(
        "fo4.sp.j2", vdd=setting.vdd, model_lib=setting.model_lib,
        temperature=number(setting.temperature), netlist=netlist, subckt=subckt.name,
        stage_nodes=stage_nodes, load_nodes=load_nodes,
        rise_at=setting.seconds(rise_at), rise_end=setting.seconds(rise_at + rise_ramp),
        fall_at=setting.seconds(fall_at), fall_end=setting.seconds(fall_at + fall_ramp),
        rise_from=number(setting.level("slew_lower_threshold_pct_rise")),
        rise_to=number(setting.level("slew_upper_threshold_pct_rise")),
        fall_from=number(setting.level("slew_upper_threshold_pct_fall")),
        fall_to=number(setting.level("slew_lower_threshold_pct_fall")),
        input_rise=number(setting.level("input_threshold_pct_rise")),
        input_fall=number(setting.level("input_threshold_pct_fall")),
        output_rise=number(setting.level("output_threshold_pct_rise")),
        output_fall=number(setting.level("output_threshold_pct_fall")),
        step=setting.seconds(stop / 2000), stop=setting.seconds(stop)))


def cap_deck(name: str, setting: Setting, subckt, netlist: Path, arcs_by_pin: dict[str, Arc],
             slew: float, load: float, settle: float, rise_at: float) -> Deck:
    """One copy per input pin, its side inputs set so that the output switches"""
    header = setting.header
    rise_end = rise_at + ramp_time(slew, header, "rise")
    fall_at = rise_end + settle
    fall_end = fall_at + ramp_time(slew, header, "fall")
    stop = fall_end + settle
    copies = []
    for index, (pin, arc) in enumerate(arcs_by_pin.items()):
        levels = {side: ("vdd" if level else "vss") for side, level in arc.side}
        levels[pin] = f"in{index}"
        copies.append({"index": index, "pin": pin,
                       "nodes": nodes(subckt.ports, index, levels, f"out{index}")})
    text = _environment.get_template("cap.sp.j2").render(
        cell=subckt.name, vdd=setting.vdd, copies=copies, model_lib=setting.model_lib,
        temperature=number(setting.temperature), netlist=netlist, subckt=subckt.name,
        load=setting.farads(load), rise_at=setting.seconds(rise_at), rise_end=setting.seconds(rise_end),
        fall_at=setting.seconds(fall_at), fall_end=setting.seconds(fall_end),
        rise_from=setting.seconds(rise_at * 0.5), fall_from=setting.seconds(fall_at - settle * 0.5),
        step=setting.seconds(min(slew, settle) / 20), stop=setting.seconds(stop))
    return Deck(name, text)


def leak_deck(name: str, setting: Setting, subckt, netlist: Path, inputs: tuple[str, ...]) -> tuple[Deck, list[str]]:
    """One copy per input state, each with its own supply"""
    copies = []
    conditions = []
    for index, levels in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        state = dict(zip(inputs, levels))
        when = "&".join(pin if level else f"!{pin}" for pin, level in state.items())
        supply = f"vdd{index}"
        wiring = {pin: (supply if level else "vss") for pin, level in state.items()}
        copies.append({"index": index, "when": when,
                       "nodes": nodes(subckt.ports, index, wiring, power=supply)})
        conditions.append(when)
    text = _environment.get_template("leak.sp.j2").render(
        cell=subckt.name, vdd=setting.vdd, copies=copies, model_lib=setting.model_lib,
        temperature=number(setting.temperature), netlist=netlist, subckt=subckt.name)
    return Deck(name, text), conditions
