"""adder4 mapping example"""

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from bisdat import characterise, decks, grid, liberty, netlist
from bisdat.kit import load_kit

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("adder_example", ROOT / "examples" / "adder" / "run.py")
example = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(example)

ALL_CELLS = ("INV", "NAND2", "NOR2")


def model(cell, variant):
    """A cell with plane tables; svt is faster and smaller, so that ABC would pick it if allowed"""
    _, inputs, functions = netlist.CELLS[cell][:3]
    name = netlist.liberty_name(cell, variant)
    scale = 0.5 if variant == "svt" else 1.0
    tables = []
    for arc in decks.arcs(inputs, functions):
        for edge in ("rise", "fall"):
            table_grid = grid.Grid([0.01, 0.1, 1.0], [0.001, 0.01, 0.1])
            for s, l in table_grid.points():
                table_grid.measured[grid.key(s, l)] = (scale * (0.02 + 0.2 * s + 5 * l), 0.02 + 8 * l)
            tables.append(characterise.Table(cell, variant, name, arc, edge, 1.8, 25, table_grid, "ok"))
    return characterise.CellModel(name, cell, variant, 4.0 * scale, inputs, functions,
                                  {pin: (0.002, 0.002) for pin in inputs},
                                  [(f"!{inputs[0]}", 0.001), (inputs[0], 0.002)], tables)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


def write_liberty(kit, path, baseline=ALL_CELLS, svt=ALL_CELLS):
    models = [model(cell, "baseline") for cell in baseline] + [model(cell, "svt") for cell in svt]
    return liberty.write(path, path.stem, "tt_025C_1v80", 1.8, 25, kit.header, kit.units, models,
                         "tests/test_example.py")


def run_example(capsys, *arguments):
    code = example.main([str(argument) for argument in arguments])
    output = capsys.readouterr().out
    print(output)
    return code, output


def test_adder_maps_onto_the_baseline_cells_and_is_timed(kit, tmp_path, capsys):
    lib = write_liberty(kit, tmp_path / "plane.lib")
    code, output = run_example(capsys, lib, "-o", tmp_path / "out")
    assert code == 0
    assert "plane: netlist equal to adder4.v" in output
    assert "worst arrival" in output and "adder4: 1 passed, 0 failed" in output

    # check that only the kit names were used
    mapped = (tmp_path / "out" / "plane" / "adder4.v").read_text()
    assert "sky130_fd_sc_hd__" in mapped
    assert "bisdat_svt__" not in mapped


@pytest.mark.parametrize("baseline", [("NAND2", "NOR2"), ("INV", "NOR2"), ("INV", "NAND2"), ("NAND2",)],
                         ids=["no-inv", "no-nand2", "no-nor2", "nand2-only"])
def test_abc_refuses_fewer_than_three_baseline_cells(kit, tmp_path, capsys, baseline):
    lib = write_liberty(kit, tmp_path / "short.lib", baseline=baseline)
    code, output = run_example(capsys, lib, "-o", tmp_path / "out")
    assert code == 1
    refusal = f"ABC refused the library: Library with only {len(baseline)} cell classes cannot be used"
    assert f"FAIL {lib}: yosys exited 1: {refusal}" in output


def test_a_missing_liberty_fails(tmp_path, capsys):
    code, output = run_example(capsys, tmp_path / "absent.lib", "-o", tmp_path / "out")
    assert code == 1
    assert f"Liberty not found: {tmp_path / 'absent.lib'}" in output


def test_a_truncated_liberty_fails(kit, tmp_path, capsys):
    text = write_liberty(kit, tmp_path / "whole.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: len(text) * 3 // 4])
    code, output = run_example(capsys, garbled, "-o", tmp_path / "out")
    assert code == 1
    assert "yosys exited 1: ERROR: Syntax error in liberty file" in output


def test_a_liberty_without_baseline_cells_fails(kit, tmp_path, capsys):
    lib = write_liberty(kit, tmp_path / "svt.lib", baseline=())
    code, output = run_example(capsys, lib, "-o", tmp_path / "out")
    assert code == 1
    assert "no sky130_fd_sc_hd__* cell in" in output


def test_a_swapped_cell_fails_the_equivalence_proof(kit, tmp_path, capsys):
    lib = write_liberty(kit, tmp_path / "plane.lib")
    assert run_example(capsys, lib, "-o", tmp_path / "out")[0] == 0
    folder = tmp_path / "out" / "plane"
    good = folder / "adder4.v"

    # plant a NOR2 in place of the first NAND2
    wrong = folder / "wrong.v"
    wrong.write_text(good.read_text().replace("sky130_fd_sc_hd__nand2_1 ", "sky130_fd_sc_hd__nor2_1 ", 1))
    assert wrong.read_text() != good.read_text()
    environment = example.tool_environment(lib, wrong, str(tmp_path))
    with pytest.raises(example.Failure, match="proof did fail"):
        example.prove(environment, folder)
    print("planted netlist: proof failed as expected")


@pytest.mark.parametrize("tool, marker, line", [
    ("Yosys", "Warning:", "Warning: Resizing cell port adder4.bit_adder.a from 4 bits to 1 bits."),
    ("Yosys", "Warning:", "ABC: Warning: The network is combinational."),
    ("OpenSTA", "Warning", "Warning: adder4.v line 3, module sky130_fd_sc_hd__xor2_1 not found."),
])
def test_a_warning_in_a_log_fails(tool, marker, line):
    text = f"first line\n{line}\nlast line\n"
    with pytest.raises(example.Failure, match=f"{tool} log holds 1 warning line"):
        example.check_log(text, marker, tool)


def test_a_clean_log_passes():
    text = "ABC: Warnings: genlib library reader cannot detect the buffer gate.\nEnd of script.\n"
    example.check_log(text, "Warning:", "Yosys")


BASELINE = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"}


def mapped(*cells):
    instances = "".join(f"  {cell} _{index}_ (\n    .A(a[0]),\n    .Y(y)\n  );\n" for index, cell in enumerate(cells))
    return f"module adder4(a, y);\n  input [3:0] a;\n  output y;\n{instances}endmodule\n"


def test_cells_are_counted_from_the_netlist():
    cells = example.count_cells(mapped("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
                                       "sky130_fd_sc_hd__inv_1"), BASELINE)
    assert cells == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__nand2_1": 1}


@pytest.mark.parametrize("cells, message", [
    (("sky130_fd_sc_hd__inv_1", "bisdat_svt__nand2_1"), "outside the Liberty's baseline set: bisdat_svt__nand2_1"),
    (("sky130_fd_sc_hd__xor2_1",), "outside the Liberty's baseline set: sky130_fd_sc_hd__xor2_1"),
    ((), "holds no cell"),
])
def test_a_cell_outside_the_baseline_set_fails(cells, message):
    with pytest.raises(example.Failure, match=message):
        example.count_cells(mapped(*cells), BASELINE)


@pytest.mark.parametrize("tools", [(), ("yosys",)], ids=["no-yosys", "no-sta"])
def test_a_missing_tool_fails(kit, tmp_path, capsys, monkeypatch, tools):
    lib = write_liberty(kit, tmp_path / "plane.lib")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    for tool in tools:
        os.symlink(shutil.which(tool), bin_folder / tool)
    monkeypatch.setenv("PATH", str(bin_folder))
    code, output = run_example(capsys, lib, "-o", tmp_path / "out")
    assert code == 1
    missing = "sta" if tools else "yosys"
    assert f"{missing} not found on PATH" in output
