"""Process kit readers"""

import contextlib
import hashlib
import importlib.metadata
import json
import math
import os
import re
import tempfile
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from functools import lru_cache
from pathlib import Path

from bisdat.units import UnitError, Units

LIBRARY = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    params: dict = field(default_factory=dict, hash=False)


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]


@dataclass(frozen=True)
class Header:
    time_unit: str
    voltage_unit: str
    leakage_power_unit: str
    current_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    driver_waveform_name: str
    library_name: str


HEADER_UNITS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit")
HEADER_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
)

SPICE_SCALE = {
    "t": 12, "g": 9, "meg": 6, "k": 3, "": 0,
    "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18,
}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)


def _stamp(path) -> tuple[str, int]:
    path = Path(path)
    try:
        return str(path.resolve()), path.stat().st_mtime_ns
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def spice_number(text: str) -> float:
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    suffix = (match.group(2) or "").lower()
    value = Decimal(match.group(1))
    if suffix == "mil":
        return float(value * Decimal("25.4e-6"))
    return float(value.scaleb(SPICE_SCALE[suffix]))


def _logical_lines(path):
    """Yield (line number, text) with continuations joined and comments dropped."""
    number, parts = 0, []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for index, raw in enumerate(handle, start=1):
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if parts:
                    parts.append(line[1:].strip())
                continue
            if parts:
                yield number, " ".join(parts)
            number, parts = index, [line]
    if parts:
        yield number, " ".join(parts)


# Liberty

PLAIN_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
CACHE_FORMAT = 1


def _liberty_stamp(path) -> tuple[str, int, int]:
    path = Path(path)
    try:
        status = path.stat()
        return str(path.resolve()), status.st_size, status.st_mtime_ns
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def _plain(value):
    """Reduce a parsed Liberty value to a number, a string or a list of those"""
    from liberty.types import WithUnit

    if isinstance(value, list):
        return [_plain(item) for item in value]
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(getattr(value, "value", value))


def _first_group(group, name: str):
    for child in group.groups:
        if child.group_name == name:
            return child
        found = _first_group(child, name)
        if found is not None:
            return found
    return None


def _index_text(table, name: str) -> str | None:
    values = table.get_attributes(name)
    if not values:
        return None
    items = values[0] if isinstance(values[0], list) else [values[0]]
    return ", ".join(str(_plain(item)) for item in items)


def _summarise(library) -> dict:
    # keep values as written, so that every read checks them, cached or not
    header = {}
    if library.args:
        header["library_name"] = _plain(library.args[0])
    for attribute in HEADER_UNITS + HEADER_NUMBERS + ("capacitive_load_unit",):
        values = library.get_attributes(attribute)
        if values:
            header[attribute] = _plain(values[0])
    waveforms = library.get_groups("normalized_driver_waveform")
    if waveforms:
        names = waveforms[0].get_attributes("driver_waveform_name")
        if names:
            header["driver_waveform_name"] = _plain(names[0])

    # take the first cell_rise index of every cell
    cells = {}
    for cell in library.get_groups("cell"):
        if not cell.args:
            continue
        table = _first_group(cell, "cell_rise")
        index = None if table is None else {name: _index_text(table, name) for name in ("index_1", "index_2")}
        cells.setdefault(str(_plain(cell.args[0])), index)
    return {"header": header, "cells": cells}


def _parse_liberty(path: str):
    # import here, since the parser pulls in sympy and a cached run never needs it
    from liberty.parser import LibertyParserError, parse_liberty

    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None
    try:
        return parse_liberty(text)
    except LibertyParserError as error:
        raise KitError(f"{path}: unreadable Liberty: {error}") from None


def _cache_folder() -> Path | None:
    xdg = os.environ.get("XDG_CACHE_HOME")
    if xdg and os.path.isabs(xdg):
        return Path(xdg) / "bisdat"
    home = os.environ.get("HOME")
    return Path(home) / ".cache" / "bisdat" if home else None


def _is_value(value) -> bool:
    if isinstance(value, list):
        return all(_is_value(item) for item in value)
    return isinstance(value, (int, float, str)) and not isinstance(value, bool)


def _well_formed(data) -> bool:
    if not isinstance(data, dict):
        return False
    header, cells = data.get("header"), data.get("cells")
    if not isinstance(header, dict) or not isinstance(cells, dict):
        return False
    if not all(_is_value(value) for value in header.values()):
        return False
    for index in cells.values():
        if index is None:
            continue
        if not isinstance(index, dict) or set(index) != {"index_1", "index_2"}:
            return False
        if not all(text is None or isinstance(text, str) for text in index.values()):
            return False
    return True


def _load_summary(cache: Path, key: dict) -> dict | None:
    try:
        data = json.loads(cache.read_text(encoding="utf-8"))
    except (OSError, ValueError):
        return None
    if not _well_formed(data) or data.get("key") != key:
        return None
    return data


def _store_summary(cache: Path, data: dict) -> None:
    # write a temporary file and rename it, because parallel test processes share the cache
    temporary = None
    try:
        cache.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile("w", encoding="utf-8", dir=cache.parent, prefix=cache.stem + ".",
                                         suffix=".tmp", delete=False) as handle:
            temporary = handle.name
            json.dump(data, handle)
        os.replace(temporary, cache)
    except OSError:
        # carry on uncached when the folder cannot be written
        if temporary:
            with contextlib.suppress(OSError):
                os.unlink(temporary)


@lru_cache(maxsize=4)
def _liberty_summary(path: str, size: int, mtime_ns: int) -> dict:
    key = {"format": CACHE_FORMAT, "liberty": path, "size": size, "mtime_ns": mtime_ns,
           "parser": importlib.metadata.version("liberty-parser")}

    # try the disk cache
    folder = _cache_folder()
    cache = None
    if folder is not None:
        cache = folder / f"liberty-{hashlib.sha256(path.encode()).hexdigest()[:16]}.json"
        data = _load_summary(cache, key)
        if data is not None:
            return data

    # parse and keep what the run needs
    data = {"key": key, **_summarise(_parse_liberty(path))}
    if cache is not None:
        _store_summary(cache, data)
    return data


def _number(value) -> float | None:
    """The value as a float, or None unless it is a plain finite number"""
    if isinstance(value, str) and PLAIN_NUMBER.fullmatch(value.strip()):
        value = float(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    try:
        number = float(value)
    except OverflowError:
        return None
    return number if math.isfinite(number) else None


@lru_cache(maxsize=16)
def _read_header(path: str, size: int, mtime_ns: int) -> Header:
    raw = _liberty_summary(path, size, mtime_ns)["header"]

    def take(attribute, label=None):
        if attribute not in raw:
            raise KitError(f"{path}: Liberty header has no {label or attribute}")
        return raw[attribute]

    def text(attribute, label=None):
        value = take(attribute, label)
        if isinstance(value, list):
            raise KitError(f"{path}: {label or attribute} is not a single value: {value!r}")
        return value if isinstance(value, str) else f"{value:g}"

    values = {"library_name": text("library_name", "library name"),
              "driver_waveform_name": text("driver_waveform_name")}

    # check units and numbers
    for attribute in HEADER_UNITS:
        values[attribute] = text(attribute)
    for attribute in HEADER_NUMBERS:
        value = take(attribute)
        values[attribute] = _number(value)
        if values[attribute] is None:
            raise KitError(f"{path}: {attribute} is not a number: {value!r}")

    # check capacitive load unit
    value = take("capacitive_load_unit")
    if not (isinstance(value, list) and len(value) == 2 and isinstance(value[1], str)
            and re.fullmatch(r"\w+", value[1])):
        raise KitError(f"{path}: capacitive_load_unit is not (scale, unit): {value!r}")
    scale = _number(value[0])
    if scale is None:
        raise KitError(f"{path}: capacitive_load_unit scale is not a number: {value[0]!r}")
    values["capacitive_load_unit"] = (scale, value[1])

    return Header(**values)


def read_header(lib_path) -> Header:
    return _read_header(*_liberty_stamp(lib_path))


def _index_values(text: str | None, name: str, path: str, cell: str) -> list[float]:
    if text is None:
        raise KitError(f"{path}: first cell_rise table of {cell} has no {name}")
    values = [_number(item) for item in text.split(",")]
    if None in values:
        raise KitError(f"{path}: {name} of {cell} is not a list of numbers: {text!r}")
    return values


@lru_cache(maxsize=64)
def _read_table_index(path: str, size: int, mtime_ns: int, cell: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    cells = _liberty_summary(path, size, mtime_ns)["cells"]
    if cell not in cells:
        raise KitError(f"{path}: no cell {cell}")
    index = cells[cell]
    if index is None:
        raise KitError(f"{path}: cell {cell} has no cell_rise table")
    slews = _index_values(index["index_1"], "index_1", path, cell)
    loads = _index_values(index["index_2"], "index_2", path, cell)
    return tuple(slews), tuple(loads)


def read_table_index(lib_path, cell: str) -> tuple[list[float], list[float]]:
    slews, loads = _read_table_index(*_liberty_stamp(lib_path), cell)
    return list(slews), list(loads)


# SPICE subcircuits

@lru_cache(maxsize=8)
def _subckt_index(path: str, stamp: int) -> dict:
    """Map each subcircuit name to its header, ports, body lines and whether it was closed."""
    index, current = {}, None
    for number, line in _logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                index[current["name"]] = current
            if len(words) < 2:
                raise KitError(f"{path}:{number}: .subckt without a name: {line}")
            current = {"name": words[1], "line": number, "ports": tuple(words[2:]), "body": [], "closed": False}
        elif keyword == ".ends":
            if current is not None:
                current["closed"] = True
                index[current["name"]] = current
                current = None
        elif current is not None:
            current["body"].append((number, line))
    if current is not None:
        index[current["name"]] = current
    return index


def _parse_device(path: str, number: int, line: str) -> Device:
    where = f"{path}:{number}: {line}"

    # split positional words from parameters
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words if "=" not in word]
    params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
    if words[0][0].upper() not in "XM":
        raise KitError(f"{where}: only transistor instances (X or M) are supported")
    if len(positional) < 6:
        raise KitError(f"{where}: expected drain, gate, source, bulk and model, found {len(positional) - 1} fields")
    if len(positional) > 6:
        raise KitError(f"{where}: too many nodes for a transistor")
    if any(not value for value in params.values()):
        raise KitError(f"{where}: parameter without a value")

    # read width and length
    sizes = {}
    for key in ("w", "l"):
        if key not in params:
            raise KitError(f"{where}: no {key}=")
        try:
            sizes[key] = spice_number(params.pop(key))
        except ValueError as error:
            raise KitError(f"{where}: {key} is unreadable ({error})") from None
        if sizes[key] <= 0:
            raise KitError(f"{where}: {key} must be positive")

    name, drain, gate, source, bulk, model = positional
    return Device(name, drain, gate, source, bulk, model, sizes["w"], sizes["l"], params)


@lru_cache(maxsize=256)
def _read_subckt(path: str, stamp: int, cell: str) -> Subckt:
    entry = _subckt_index(path, stamp).get(cell)
    if entry is None:
        raise KitError(f"{path}: no subcircuit {cell}")
    if not entry["closed"]:
        raise KitError(f"{path}:{entry['line']}: subcircuit {cell} has no .ends")
    devices = []
    for number, line in entry["body"]:
        if line.startswith("."):
            raise KitError(f"{path}:{number}: unexpected control line inside {cell}: {line}")
        devices.append(_parse_device(path, number, line))
    if not devices:
        raise KitError(f"{path}:{entry['line']}: subcircuit {cell} has no devices")
    return Subckt(cell, entry["ports"], tuple(devices))


def read_subckt(spice_path, cell: str) -> Subckt:
    return _read_subckt(*_stamp(spice_path), cell)


# LEF

@lru_cache(maxsize=256)
def _read_lef_size(path: str, stamp: int, cell: str) -> tuple[float, float]:
    start = re.compile(rf"^\s*MACRO\s+{re.escape(cell)}\s*$")
    end = re.compile(rf"^\s*END\s+{re.escape(cell)}\s*$")
    size = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")
    inside = False
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            if not inside:
                inside = bool(start.match(line))
                continue
            if end.match(line):
                break
            match = size.match(line)
            if match:
                try:
                    return float(match.group(1)), float(match.group(2))
                except ValueError:
                    raise KitError(f"{path}: unreadable SIZE of {cell}: {line.strip()}") from None
    if not inside:
        raise KitError(f"{path}: no MACRO {cell}")
    raise KitError(f"{path}: MACRO {cell} has no SIZE")


def read_lef_size(lef_path, cell: str) -> tuple[float, float]:
    return _read_lef_size(*_stamp(lef_path), cell)


# Model bins

def _model_files(model_lib: Path) -> list[Path]:
    """Return the model library and every file it pulls in, each once."""
    order, pending = [], [model_lib]
    while pending:
        path = pending.pop(0)
        if path in order:
            continue
        if not path.is_file():
            raise KitError(f"model file {path} not found")
        order.append(path)
        for _, line in _logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include" and len(words) > 1:
                pending.append((path.parent / words[1].strip("'\"")).resolve())
            elif keyword == ".lib" and len(words) > 2:
                pending.append((path.parent / words[1].strip("'\"")).resolve())
    return order


@lru_cache(maxsize=4)
def _model_index(path: str, stamp: int) -> tuple[dict, dict]:
    """Index bin widths by (enclosing subcircuit, model base name) and the models each subcircuit uses."""
    bins, uses = {}, {}
    wmin = re.compile(r"\bwmin\s*=\s*([^\s]+)", re.IGNORECASE)
    for model_file in _model_files(Path(path)):
        scope = ""
        for number, line in _logical_lines(model_file):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                scope = words[1]
                uses.setdefault(scope, set())
            elif keyword == ".ends":
                scope = ""
            elif keyword == ".model" and len(words) > 1:
                match = wmin.search(line)
                if not match:
                    continue
                try:
                    width = Decimal(match.group(1))
                except InvalidOperation:
                    raise KitError(f"{model_file}:{number}: unreadable wmin {match.group(1)!r}") from None
                base = re.sub(r"\.\d+$", "", words[1])
                bins.setdefault((scope, base), []).append(width)
            elif scope and keyword[0] in "mx":
                positional = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
                if keyword[0] == "m" and len(positional) >= 6:
                    uses[scope].add(positional[5])
                elif keyword[0] == "x" and len(positional) >= 2:
                    uses[scope].add(positional[-1])
    return bins, uses


def _bin_widths(bins: dict, uses: dict, model: str, depth: int = 0) -> list[Decimal]:
    widths = list(bins.get(("", model), [])) + list(bins.get(("", model + "__model"), []))

    # follow a wrapper subcircuit to the models it instantiates
    if model in uses and depth < 4:
        for used in uses[model]:
            local = bins.get((model, used))
            widths += local if local else _bin_widths(bins, uses, used, depth + 1)
    return widths


@lru_cache(maxsize=64)
def _model_min_width(path: str, stamp: int, model: str) -> float:
    bins, uses = _model_index(path, stamp)
    widths = _bin_widths(bins, uses, model)
    if not widths:
        raise KitError(f"{path}: model {model} has no bins with wmin")

    # convert from metres, since bin limits ignore the library's scale option
    return float(min(widths).scaleb(6))


def model_min_width(model_lib, model: str) -> float:
    return _model_min_width(*_stamp(model_lib), model)


# Kit

@dataclass
class Kit:
    name: str
    root: Path
    lib_path: Path
    spice_path: Path
    lef_path: Path
    model_lib: Path
    header: Header
    units: Units

    @property
    def nom_voltage(self) -> float:
        """The header's nominal supply in volts"""
        return self.header.nom_voltage * self.units.voltage

    def subckt(self, cell: str) -> Subckt:
        return read_subckt(self.spice_path, cell)

    def size(self, cell: str) -> tuple[float, float]:
        return read_lef_size(self.lef_path, cell)

    def area(self, cell: str) -> float:
        width, height = self.size(cell)
        return width * height

    def table_index(self, cell: str) -> tuple[list[float], list[float]]:
        return read_table_index(self.lib_path, cell)

    def min_width(self, model: str) -> float:
        return model_min_width(self.model_lib, model)


def load_kit(name: str = "sky130A", pdk_root=None) -> Kit:
    # find the kit
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError(f"cannot find kit {name}: PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found: searched {root}")

    # check every file the kit must provide
    reference = root / "libs.ref" / LIBRARY
    paths = {
        "lib_path": reference / "lib" / f"{LIBRARY}__{CORNER}.lib",
        "spice_path": reference / "spice" / f"{LIBRARY}.spice",
        "lef_path": reference / "lef" / f"{LIBRARY}.lef",
        "model_lib": root / "libs.tech" / "combined" / "sky130.lib.spice",
    }
    for path in paths.values():
        if not path.is_file():
            raise KitError(f"kit {name} is missing {path}")

    header = read_header(paths["lib_path"])
    try:
        units = Units.from_header(header)
    except UnitError as error:
        raise KitError(f"{paths['lib_path']}: {error}") from None
    return Kit(name=name, root=root, header=header, units=units, **paths)
