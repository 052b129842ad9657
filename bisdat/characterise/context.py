"""Run context shared by the characterisation stages"""

import logging
import os
from pathlib import Path

import psutil

from bisdat import decks, modellib, netlist
from bisdat.pool import FOLDER_DEPTH, Deck, memory_workers, run_decks

log = logging.getLogger("bisdat")

# A copy whose output has not settled at the end of its transient, or whose run failed twice, is
# run again with twice the length and half the step, at most this many times, before its point
# counts as failed
RETRIES = 3

# Start of every input edge in s
T_START = 50e-12


def corner_name(supply: float, temperature: float) -> str:
    """tt_025C_0v60 for 0.60 V, and the third digit only where it is needed: tt_025C_0v455"""
    millivolts = int(round(supply * 1000))
    degrees = int(round(temperature))
    temperature_text = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    fraction = f"{millivolts % 1000:03d}"
    if fraction.endswith("0"):
        fraction = fraction[:2]
    return f"tt_{temperature_text}C_{millivolts // 1000}v{fraction}"


def volts(supplies) -> str:
    """Supplies from the highest, as a corner names them: 1.80, 0.60 V or 0.455 V"""
    texts = []
    for supply in sorted(set(supplies), reverse=True):
        millivolts = int(round(supply * 1000))
        texts.append(f"{supply:.3f}" if millivolts % 10 else f"{supply:.2f}")
    return ", ".join(texts) + " V"


def tag(supply: float) -> str:
    return f"{supply:.3f}".replace(".", "v")


class Context:
    """Configuration, kit, build folder and pool of one run, with the netlists written and the
    slew scale found so far"""

    def __init__(self, config, kit, build: Path, workers: int, progress: bool = True):
        self.config = config
        self.kit = kit
        self.build = Path(build)
        self.workers = workers
        self.progress = progress
        self.header = kit.header
        self.units = kit.units
        self.netlists = {}
        self.subckts = {}
        self.fo4 = {}
        self.fo4_delays = {}
        self.ratios = {}
        self.unscaled = {}
        self.reduced_lib = None

    def setting(self, supply: float) -> decks.Setting:
        return decks.Setting(self.deck_path(self.model_file()), self.config.temperature, supply, self.header,
                             self.units)

    def model_file(self) -> Path:
        """The build's reduced model library, which the flow writes first. A context used on its own
        writes it at its first deck when the file is missing."""
        if self.reduced_lib is None:
            path = self.build / "models" / modellib.NAME
            if not path.is_file():
                modellib.write(self.kit, path.parent)
            self.reduced_lib = path
        return self.reduced_lib

    def time(self, seconds: float) -> float:
        return seconds / self.units.time

    def capacitance(self, farads: float) -> float:
        return farads / self.units.capacitance

    def deck_path(self, path: Path) -> str:
        """A build file as the run folders see it, so that a moved build keeps its cache keys"""
        return os.path.relpath(path, self.build / "runs" / FOLDER_DEPTH)

    def run(self, deck_list: list[Deck], stage: str = "ngspice", supplies=(), largest: int = 0):
        """Run decks; largest, the most device instances in one of them, caps the workers by memory"""
        label = f"{stage} at {volts(supplies)}" if supplies else stage
        workers = self.workers
        if largest:
            workers = memory_workers(self.workers, largest, psutil.virtual_memory().available)
            if workers < self.workers:
                log.info("%s: %d workers, because decks of %d device instances fill the memory", label, workers,
                         largest)
        return run_decks(deck_list, self.build / "cache", self.build / "runs", workers, self.progress, label)

    def write_netlists(self):
        self.netlists = netlist.write_netlists(self.kit, self.config.cells, self.config.variants,
                                               self.build / "netlists")
        for cell in self.config.cells:
            for variant in self.config.variants:
                name = netlist.liberty_name(cell, variant)
                self.subckts[name] = netlist.build_subckt(self.kit, cell, variant)
