"""Deck answers from formulas in place of ngspice"""

import random
import re

from bisdat import characterise
from bisdat.pool import Result

ARC_COPY = re.compile(r"^\* copy (\d+): input (rise|fall), slew (\S+) s, load (\S+) F$", re.M)
ARC_INPUT = re.compile(r"^vin(\d+) in\d+ 0 pwl\(0 \S+ (\S+) \S+ (\S+) \S+\)$", re.M)
TRAN = re.compile(r"^\.tran (\S+) (\S+)$", re.M)
SEED = re.compile(r"^\.option seed=(\d+)$", re.M)
TITLE = re.compile(r"^\* bisdat (arc|fanout-of-four|pin capacitance|leakage) .*?at (\d+\.\d+) V(?:, (\d+) )?")


def plane_delay(edge, slew, load):
    """Delay in s of an index slew in s and a load in F: 10 ps + 0.2 slew + 5 ns/pF"""
    return 10e-12 + 0.2 * slew + 5e3 * load


def plane_slew(edge, slew, load):
    """Output slew in s: 20 ps + 8 ns/pF"""
    return 20e-12 + 8e3 * load


def arc_points(text):
    """(index, edge, slew, load, input start, input end) of each copy, and the deck's step and stop"""
    ramps = {int(index): (float(start), float(end)) for index, start, end in ARC_INPUT.findall(text)}
    points = [(int(index), edge, float(slew), float(load), *ramps[int(index)])
              for index, edge, slew, load in ARC_COPY.findall(text)]
    step, stop = (float(value) for value in TRAN.search(text).groups())
    return points, step, stop


class Spice:
    """Answers every deck kind, each value in SI units as ngspice gives it

    delay(edge, slew, load) and slew(edge, slew, load, step) give each arc copy's measures; an
    output whose edge ends after the deck's stop time is left unmeasured, as ngspice leaves it.
    A function that returns None leaves its measure out, as does drop(deck, name); error(deck)
    fails the whole run with that log text. A deck with a seed (tt_mm) scales each copy's delay and
    slew by 1 + spread times a normal draw of its seed and copy."""

    def __init__(self, delay=plane_delay, slew=None, fo4=None, capacitance=2e-15, leakage=1e-12,
                 error=None, drop=None, spread=0.02):
        self.delay = delay
        self.slew = slew or (lambda edge, s, l, step: plane_slew(edge, s, l))
        self.fo4 = fo4 or (lambda variant, supply: {"rise": 0.1e-9, "fall": 0.08e-9,
                                                    "delay_rise": 0.05e-9, "delay_fall": 0.04e-9})
        self.capacitance = capacitance
        self.leakage = leakage
        self.error = error or (lambda deck: None)
        self.drop = drop or (lambda deck, name: False)
        self.spread = spread
        self.decks = []

    def __call__(self, deck):
        self.decks.append(deck)
        error = self.error(deck)
        if error:
            return Result(deck.name, "fake", {}, [], False, error, None)
        kind, supply, count = TITLE.match(deck.text).groups()
        supply = float(supply)
        values, failed = {}, []
        if kind == "arc":
            points, step, stop = arc_points(deck.text)
            seed = SEED.search(deck.text)
            for index, edge, slew, load, start, end in points:
                delay = self.delay(edge, slew, load)
                slew_out = self.slew(edge, slew, load, step)
                if seed and delay is not None and slew_out is not None:
                    draw = random.Random(f"{seed[1]} {index}")
                    delay *= 1 + self.spread * draw.gauss(0, 1)
                    slew_out *= 1 + self.spread * draw.gauss(0, 1)
                if delay is None or slew_out is None or (start + end) / 2 + delay + slew_out > stop:
                    failed += [f"delay{index}", f"slew{index}"]
                    continue
                values[f"delay{index}"] = delay
                values[f"slew{index}"] = slew_out
        elif kind == "fanout-of-four":
            variant = deck.name.split("-")[1]
            values = self.fo4(variant, supply)
        elif kind == "pin capacitance":
            for index in range(int(count)):
                values[f"qrise{index}"] = -self.capacitance * supply
                values[f"qfall{index}"] = self.capacitance * supply
        else:
            for index in range(int(count)):
                values[f"leak{index}"] = -self.leakage

        # leave out the measures that drop names
        for name in [name for name in values if self.drop(deck, name)]:
            del values[name]
            failed.append(name)
        return Result(deck.name, "fake", values, failed, False, None, None)


class SpiceRun(characterise.Run):
    """The real stages, with every pool call answered by a Spice"""

    spice = None

    def run(self, deck_list, stage="ngspice", supplies=(), largest=0):
        self.rounds = getattr(self, "rounds", 0) + 1
        return [self.spice(deck) for deck in deck_list]
