"""Run configuration"""

import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

KNOWN_CELLS = ("INV", "NAND2", "NOR2", "AOI21", "MUX2", "FA")
KNOWN_VARIANTS = ("baseline", "long", "svt")
BUILT_CELLS = ("INV", "NAND2", "NOR2")
BUILT_VARIANTS = ("baseline", "svt")
# The specification's default supply grid in V, from the kit's nominal supply down
SUPPLY_GRID = (1.80, 1.60, 1.40, 1.20, 1.00, 0.90, 0.80, 0.70, 0.60, 0.55, 0.50, 0.45, 0.40, 0.35, 0.30)

# Every supply lies on this grid, in mV
SUPPLY_STEP_MV = 5

# Keys whose parts are not built yet, and the pending row that names each
UNBUILT_KEYS = {
    "throughput": "unbuilt:rule:throughput",
    "length_factor": "unbuilt:variant:long",
}

MAX_WORKERS = 256

# Monte Carlo samples per point and arc
MIN_SAMPLES = 50
MAX_SAMPLES = 1000

KEYS = ("kit", "cells", "variants", "supplies", "temperature", "workers", "samples", "seed") + tuple(UNBUILT_KEYS)


class ConfigError(ValueError):
    pass


@dataclass
class Config:
    kit: str = "sky130A"
    cells: list[str] = field(default_factory=lambda: list(BUILT_CELLS))
    variants: list[str] = field(default_factory=lambda: list(BUILT_VARIANTS))
    supplies: list[float] = field(default_factory=lambda: list(SUPPLY_GRID))
    temperature: float = 25.0
    workers: int = 0
    samples: int = 200
    seed: int = 1
    source: str = "defaults"


def default_path() -> Path:
    return Path(str(resources.files("bisdat") / "configs" / "default.toml"))


def _number(data, key, kind=float):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{key} must be a number, got {value!r}")
    if kind is int and not isinstance(value, int):
        raise ConfigError(f"{key} must be an integer, got {value!r}")
    return kind(value)


def _in_range(key, value, low, high, unit=""):
    if not low <= value <= high:
        raise ConfigError(f"{key} = {value}{unit} is outside {low}{unit} to {high}{unit}")


def check_workers(workers: int, key: str = "workers") -> int:
    # bool is a subclass of int, so True would pass as one worker
    if isinstance(workers, bool) or not isinstance(workers, int):
        raise ConfigError(f"{key} must be an integer from 0 to {MAX_WORKERS}, got {workers!r}")
    _in_range(key, workers, 0, MAX_WORKERS)
    return workers


def check_kit(name) -> str:
    """A kit is named by its folder under $PDK_ROOT, never by a path"""
    if not isinstance(name, str):
        raise ConfigError(f"kit must be a kit name under $PDK_ROOT, got {name!r}")
    if not name.strip():
        raise ConfigError("kit must be named: give the name of a kit under $PDK_ROOT, such as sky130A")
    if "/" in name or "\\" in name or name in (".", "..") or name != name.strip():
        raise ConfigError(f"kit must be a kit name under $PDK_ROOT, not a path: {name!r}")
    return name


def check(data: dict, nom_voltage: float = 1.8, source: str = "config") -> Config:
    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        raise ConfigError(f"{source}: unknown keys {unknown}; known keys are {list(KEYS)}")
    config = Config(source=source)

    # check ranges of every key first
    if "kit" in data:
        config.kit = check_kit(data["kit"])
    if "cells" in data:
        cells = data["cells"]
        if not isinstance(cells, list) or not cells:
            raise ConfigError("cells must be a non-empty list")
        for cell in cells:
            if cell not in KNOWN_CELLS:
                raise ConfigError(f"unknown cell {cell!r}; known cells are {', '.join(KNOWN_CELLS)}")
        config.cells = list(dict.fromkeys(cells))
    if "variants" in data:
        variants = data["variants"]
        if not isinstance(variants, list) or not variants:
            raise ConfigError("variants must be a non-empty list")
        for variant in variants:
            if variant not in KNOWN_VARIANTS:
                raise ConfigError(f"unknown variant {variant!r}; known variants are {', '.join(KNOWN_VARIANTS)}")
        config.variants = list(dict.fromkeys(variants))
    if "supplies" in data:
        supplies = data["supplies"]
        if not isinstance(supplies, list) or not supplies:
            raise ConfigError("supplies must be a non-empty list of volts")
        values = []
        for supply in supplies:
            if isinstance(supply, bool) or not isinstance(supply, (int, float)):
                raise ConfigError(f"supply {supply!r} is not a number")
            if not 0 < supply <= nom_voltage:
                raise ConfigError(f"supply {supply} V is outside (0, {nom_voltage}] V, the kit's nom_voltage")
            steps = round(supply * 1000 / SUPPLY_STEP_MV)
            if abs(supply * 1000 - steps * SUPPLY_STEP_MV) > 1e-6 or steps < 1:
                raise ConfigError(f"supply {supply} V is not on the {SUPPLY_STEP_MV} mV grid")
            millivolts = steps * SUPPLY_STEP_MV
            values.append(millivolts / 1000)
        config.supplies = sorted(set(values), reverse=True)
    if "temperature" in data:
        config.temperature = _number(data, "temperature")
        _in_range("temperature", config.temperature, -40, 125, " C")
    if "workers" in data:
        config.workers = check_workers(data["workers"])
    if "samples" in data:
        config.samples = _number(data, "samples", int)
        _in_range("samples", config.samples, MIN_SAMPLES, MAX_SAMPLES)
    if "seed" in data:
        config.seed = _number(data, "seed", int)
        _in_range("seed", config.seed, 0, 2**31 - 1)
    if "throughput" in data:
        _in_range("throughput", _number(data, "throughput"), 1e4, 1e7, " Op/s")
    if "length_factor" in data:
        _in_range("length_factor", _number(data, "length_factor"), 1.0, 8.0)

    # refuse parts not built yet
    for cell in config.cells:
        if cell not in BUILT_CELLS:
            raise ConfigError(f"cell {cell} is not built yet (pending row unbuilt:cell:{cell})")
    for variant in config.variants:
        if variant not in BUILT_VARIANTS:
            raise ConfigError(f"variant {variant} is not built yet (pending row unbuilt:variant:{variant})")
    for key, row in UNBUILT_KEYS.items():
        if key in data:
            raise ConfigError(f"{key} is not built yet (pending row {row})")
    return config


def source_name(path: Path) -> str:
    """The configuration's name in headers and reports: its path inside the project or the
    package, never the machine's absolute path"""
    path = Path(path).resolve()
    package = default_path().resolve().parent.parent
    for root, prefix in ((package, "bisdat/"), (Path.cwd().resolve(), "")):
        if path.is_relative_to(root):
            return prefix + path.relative_to(root).as_posix()
    return path.name


def read(path: Path | None = None) -> tuple[dict, str]:
    path = Path(path) if path else default_path()
    if path.is_dir():
        raise ConfigError(f"configuration {path} is a folder, not a TOML file")
    if not path.is_file():
        raise ConfigError(f"configuration {path} not found")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8")), source_name(path)
    except UnicodeDecodeError as error:
        raise ConfigError(f"{path}: not UTF-8 text (byte {error.start})") from None
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def load(path: Path | None = None, nom_voltage: float = 1.8) -> Config:
    data, source = read(path)
    return check(data, nom_voltage, source)
