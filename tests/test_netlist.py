"""Cell netlist checks"""

import re
from dataclasses import replace

import pytest

from bisdat.kit import load_kit, read_subckt
from bisdat.netlist import (CELLS, PFET, PFET_HVT, VARIANTS, build_subckt, liberty_name, netlist_text,
                            write_netlists)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


class AlteredKit:
    """Real kit whose cells come back with one device changed."""

    def __init__(self, kit, device, **changes):
        self.kit = kit
        self.device = device
        self.changes = changes

    def subckt(self, cell):
        source = self.kit.subckt(cell)
        devices = tuple(replace(device, **self.changes) if device.name == self.device else device
                        for device in source.devices)
        return replace(source, devices=devices)

    def min_width(self, model):
        return self.kit.min_width(model)


def first_pmos(kit, cell):
    return next(device for device in kit.subckt(CELLS[cell].kit_name).devices if device.model == PFET_HVT)


@pytest.mark.parametrize("cell", list(CELLS))
def test_baseline_matches_kit(kit, tmp_path, cell):
    paths = write_netlists(kit, [cell], ["baseline"], tmp_path)
    name = liberty_name(cell, "baseline")
    assert list(paths) == [name]

    # read the written netlist back
    written = read_subckt(paths[name], name)
    source = kit.subckt(CELLS[cell].kit_name)
    print(f"{cell}: {len(written.devices)} devices read back from {paths[name].name}")
    assert name == source.name
    assert written.ports == source.ports
    assert written.devices == source.devices


@pytest.mark.parametrize("cell", list(CELLS))
def test_svt_changes_only_pmos_model(kit, tmp_path, cell):
    paths = write_netlists(kit, [cell], ["baseline", "svt"], tmp_path)
    baseline = read_subckt(paths[liberty_name(cell, "baseline")], liberty_name(cell, "baseline"))
    svt = read_subckt(paths[liberty_name(cell, "svt")], liberty_name(cell, "svt"))
    assert svt.name == "bisdat_svt__" + baseline.name.removeprefix("sky130_fd_sc_hd__")
    assert svt.ports == baseline.ports
    assert len(svt.devices) == len(baseline.devices)

    # compare device by device
    swapped = 0
    for before, after in zip(baseline.devices, svt.devices):
        if before.model == PFET_HVT:
            assert after.model == PFET, f"{cell} {before.name} kept {after.model}"
            swapped += 1
        assert replace(after, model=before.model) == before, f"{cell} {before.name} changed beyond its model"
    print(f"{cell}: {swapped} PMOS devices moved to {PFET}")
    assert swapped > 0


def test_no_multiplier_written(kit, tmp_path):
    paths = write_netlists(kit, list(CELLS), list(VARIANTS), tmp_path)
    assert len(paths) == len(CELLS) * len(VARIANTS)
    for name, path in paths.items():
        print(f"scanning {path.name}")
        for line in path.read_text().splitlines():
            assert not re.search(r"\bm(ult)?\s*=", line, re.IGNORECASE), f"{name}: {line}"


def test_multiplied_device_is_repeated(kit):
    device = first_pmos(kit, "NAND2").name
    altered = AlteredKit(kit, device, params={"m": "2"})
    subckt = build_subckt(altered, "NAND2", "baseline")
    names = [item.name for item in subckt.devices]
    assert names.count(f"{device}_1") == 1 and names.count(f"{device}_2") == 1
    assert len(subckt.devices) == len(kit.subckt(CELLS["NAND2"].kit_name).devices) + 1
    assert "m=" not in netlist_text(subckt)


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_width_limit(kit, variant):
    device = first_pmos(kit, "INV")
    model = VARIANTS[variant].pmos
    minimum = kit.min_width(model)

    # refuse one grid step below the narrowest bin
    narrow = AlteredKit(kit, device.name, w=round(minimum - 0.005, 3))
    with pytest.raises(ValueError) as caught:
        build_subckt(narrow, "INV", variant)
    message = str(caught.value)
    print(f"{variant}: {message}")
    assert device.name in message and model in message and str(round(minimum - 0.005, 3)) in message

    # accept exactly the narrowest bin
    exact = AlteredKit(kit, device.name, w=minimum)
    subckt = build_subckt(exact, "INV", variant)
    assert next(item for item in subckt.devices if item.name == device.name).w == minimum


def test_unknown_model_refused(kit):
    device = first_pmos(kit, "NOR2").name
    altered = AlteredKit(kit, device, model="sky130_fd_pr__pfet_01v8_lvt")
    with pytest.raises(ValueError, match="sky130_fd_pr__pfet_01v8_lvt"):
        build_subckt(altered, "NOR2", "baseline")


def test_unknown_cell_or_variant(kit):
    with pytest.raises(ValueError, match="known cells are INV, NAND2, NOR2"):
        build_subckt(kit, "XOR2", "baseline")
    with pytest.raises(ValueError, match="known variants are baseline, svt"):
        build_subckt(kit, "INV", "lvt")
    with pytest.raises(ValueError, match="known variants"):
        liberty_name("NAND2", "lvt")
