"""Cell netlists per variant"""

from dataclasses import replace
from pathlib import Path
from typing import NamedTuple

from bisdat.kit import Device, Subckt

KIT_PREFIX = "sky130_fd_sc_hd__"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"

# Models the kit cells are drawn with
KIT_NMOS = NFET
KIT_PMOS = PFET_HVT


class Cell(NamedTuple):
    kit_name: str
    inputs: tuple[str, ...]
    functions: dict[str, str]


class Variant(NamedTuple):
    prefix: str
    nmos: str
    pmos: str
    length_factor: float = 1.0


CELLS = {
    "INV": Cell("sky130_fd_sc_hd__inv_1", ("A",), {"Y": "!A"}),
    "NAND2": Cell("sky130_fd_sc_hd__nand2_1", ("A", "B"), {"Y": "!(A&B)"}),
    "NOR2": Cell("sky130_fd_sc_hd__nor2_1", ("A", "B"), {"Y": "!(A|B)"}),
}

VARIANTS = {
    "baseline": Variant(KIT_PREFIX, NFET, PFET_HVT),
    "svt": Variant("bisdat_svt__", NFET, PFET),
}


def _lookup(cell: str, variant: str) -> tuple[Cell, Variant]:
    if cell not in CELLS:
        raise ValueError(f"unknown cell {cell!r}; known cells are {', '.join(CELLS)}")
    if variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant!r}; known variants are {', '.join(VARIANTS)}")
    return CELLS[cell], VARIANTS[variant]


def liberty_name(cell: str, variant: str) -> str:
    entry, rule = _lookup(cell, variant)
    return rule.prefix + entry.kit_name.removeprefix(KIT_PREFIX)


def _expand(device: Device) -> list[Device]:
    """Return a multiplied device as repeated single instances."""
    params = dict(device.params)
    counts = [params.pop(key) for key in ("m", "mult") if key in params]
    if not counts:
        return [device]
    text = counts[0].strip()
    if len(counts) > 1 or not text.isdigit() or int(text) < 1:
        raise ValueError(f"device {device.name} has a multiplier that is not one whole number: {counts}")
    return [replace(device, name=f"{device.name}_{index}", params=params) for index in range(1, int(text) + 1)]


def build_subckt(kit, cell: str, variant: str) -> Subckt:
    entry, rule = _lookup(cell, variant)
    source = kit.subckt(entry.kit_name)
    models = {KIT_NMOS: rule.nmos, KIT_PMOS: rule.pmos}

    devices = []
    for device in source.devices:
        # swap the model for the variant's own
        if device.model not in models:
            raise ValueError(
                f"{entry.kit_name} device {device.name} uses {device.model}; "
                f"only {KIT_NMOS} and {KIT_PMOS} can be mapped to a variant"
            )
        model = models[device.model]
        changed = replace(device, model=model, l=device.l * rule.length_factor)

        # refuse widths the model has no bin for
        minimum = kit.min_width(model)
        if changed.w < minimum:
            raise ValueError(
                f"{entry.kit_name} device {device.name} ({model}) is {changed.w} um wide, "
                f"below the model minimum of {minimum} um"
            )
        devices.extend(_expand(changed))

    return Subckt(liberty_name(cell, variant), source.ports, tuple(devices))


def _number(value: float) -> str:
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


def netlist_text(subckt: Subckt) -> str:
    lines = [f"* {subckt.name}", f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        # keep multipliers out because they are expanded in build_subckt
        if {"m", "mult"} & {key.lower() for key in device.params}:
            raise ValueError(f"device {device.name} of {subckt.name} carries a multiplier; write it as repeated instances")
        name = device.name if device.name[:1].upper() == "X" else "X" + device.name
        extra = "".join(f" {key}={value}" for key, value in device.params.items())
        lines.append(
            f"{name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
            f"w={_number(device.w)} l={_number(device.l)}{extra}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_netlists(kit, cells, variants, out_dir) -> dict[str, Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = {}
    for cell in cells:
        for variant in variants:
            subckt = build_subckt(kit, cell, variant)
            path = out_dir / f"{subckt.name}.sp"
            path.write_text(netlist_text(subckt))
            written[subckt.name] = path
    return written
