"""Liberty pin limits"""

import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from bisdat import characterise, decks, grid, liberty
from bisdat.kit import load_kit


def table(pin, edge, slews, loads):
    table_grid = grid.Grid(list(slews), list(loads))
    for s, l in table_grid.points():
        table_grid.measured[grid.key(s, l)] = (0.02 + s + 10 * l, 0.01 + 20 * l)
    return characterise.Table("NAND2", "baseline", "sky130_fd_sc_hd__nand2_1",
                              decks.Arc(pin, "Y", ((("B" if pin == "A" else "A"), 1),), "negative_unate"),
                              edge, 1.8, 25, table_grid, "ok")


def nand2(name, tops):
    """tops: per (pin, edge), the last slew and last load of that table"""
    tables = [table(pin, edge, (0.01, 0.1, top_slew), (0.001, 0.01, top_load))
              for (pin, edge), (top_slew, top_load) in tops.items()]
    return characterise.CellModel(name, "NAND2", "baseline", 4.5, ("A", "B"), {"Y": "!(A&B)"},
                                  {"A": (0.002, 0.002), "B": (0.002, 0.002)},
                                  [("!A&!B", 0.001), ("A&B", 0.002)], tables)


def every_attribute(group, name) -> list:
    found = list(group.get_attributes(name))
    for child in group.groups:
        found += every_attribute(child, name)
    return found


def limits(context):
    transition = {pin["name"]: float(pin["max_transition"]) for pin in context["inputs"]}
    return transition, float(context["outputs"][0]["max_capacitance"])


def test_pin_limits_are_the_smallest_table_tops_in_either_order():
    first = nand2("first", {("A", "rise"): (0.5, 0.05), ("A", "fall"): (0.3, 0.04),
                            ("B", "rise"): (0.2, 0.04), ("B", "fall"): (0.4, 0.05)})
    second = nand2("second", {("A", "rise"): (0.3, 0.04), ("A", "fall"): (0.5, 0.05),
                              ("B", "rise"): (0.4, 0.05), ("B", "fall"): (0.2, 0.04)})
    for model in (first, second):
        transition, capacitance = limits(liberty.cell_context(model, {}))
        print(f"{model.name}: max_transition {transition}, max_capacitance {capacitance}")
        assert transition == {"A": 0.3, "B": 0.2}
        assert capacitance == 0.04


def test_default_max_transition_is_the_smallest_pin_limit(tmp_path):
    kit = load_kit("sky130A")
    fast = nand2("sky130_fd_sc_hd__nand2_1", {("A", "rise"): (0.5, 0.05), ("A", "fall"): (0.6, 0.05),
                                              ("B", "rise"): (0.7, 0.05), ("B", "fall"): (0.8, 0.05)})
    slow = nand2("bisdat_svt__nand2_1", {("A", "rise"): (0.9, 0.05), ("A", "fall"): (0.45, 0.05),
                                         ("B", "rise"): (0.9, 0.05), ("B", "fall"): (0.9, 0.05)})
    path = liberty.write(tmp_path / "pins.lib", "pins", "tt_025C_1v80", 1.8, 25, kit.header, kit.units, [fast, slow], "test")

    # read the written Liberty back
    library = parse_liberty(path.read_text())
    found = every_attribute(library, "max_transition")
    print(f"default_max_transition {library['default_max_transition']}, max_transition {sorted(found)}")
    assert library["default_max_transition"] == 0.45
    assert sorted(found) == [0.45, 0.5, 0.7, 0.9]

    # check each input pin's own limit
    pins = {(cell.args[0].value, pin.args[0].value): pin["max_transition"]
            for cell in library.get_groups("cell") for pin in cell.get_groups("pin") if "max_transition" in pin}
    assert pins == {("bisdat_svt__nand2_1", "A"): 0.45, ("bisdat_svt__nand2_1", "B"): 0.9,
                    ("sky130_fd_sc_hd__nand2_1", "A"): 0.5, ("sky130_fd_sc_hd__nand2_1", "B"): 0.7}


def moments(slews, loads, offset):
    """Distinct values per entry, quantity and corner"""
    return {quantity: {entry: [[offset + 0.1 * number + 0.01 * k + 0.001 * (len(loads) * i + j)
                                for j in range(len(loads))] for i in range(len(slews))]
                       for number, entry in enumerate(("std_dev", "mean_shift", "skewness", "early_sigma",
                                                       "late_sigma"))}
            for k, quantity in enumerate(("delay", "slew"))}


def with_lvf(pins):
    model = nand2("sky130_fd_sc_hd__nand2_1", {("A", "rise"): (0.5, 0.05), ("A", "fall"): (0.6, 0.05),
                                               ("B", "rise"): (0.7, 0.05), ("B", "fall"): (0.8, 0.05)})
    for offset, table in enumerate(model.tables):
        if table.arc.pin in pins:
            table.lvf = moments(table.grid.slews, table.grid.loads, 0.5 * offset)
    return model


def test_lvf_groups_follow_each_nominal_group_on_its_index(tmp_path):
    kit = load_kit("sky130A")
    model = with_lvf({"A"})
    path = liberty.write(tmp_path / "lvf.lib", "lvf", "tt_025C_1v80", 1.8, 25, kit.header, kit.units, [model], "test")
    library = parse_liberty(path.read_text())
    timings = {timing["related_pin"]: timing for cell in library.get_groups("cell")
               for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")}

    # check each nominal group of pin A for its five LVF groups on the same index
    found = [group for group in timings["A"].groups if group.group_name.startswith("ocv_")]
    print(f"A: {len(found)} LVF groups, B: {sum(g.group_name.startswith('ocv_') for g in timings['B'].groups)}")
    assert len(found) == 20
    nominal = {group.group_name: group for group in timings["A"].groups if not group.group_name.startswith("ocv_")}
    for table in (t for t in model.tables if t.arc.pin == "A"):
        for quantity, name in zip(("delay", "slew"), liberty.TABLE_GROUPS[table.arc.output_edge(table.edge)]):
            expected = table.lvf[quantity]
            groups = [group for group in timings["A"].groups if group.group_name.endswith(name)]
            names = [group.group_name for group in groups]
            print(f"{name}: {names}")
            assert names == [name, f"ocv_sigma_{name}", f"ocv_sigma_{name}"] + \
                [f"ocv_{moment}_{name}" for moment in liberty.LVF_MOMENTS]
            for group in groups:
                assert group.args == nominal[name].args
                assert group.get_array("index_1").tolist() == nominal[name].get_array("index_1").tolist()
                assert group.get_array("index_2").tolist() == nominal[name].get_array("index_2").tolist()

            # check the sigma types and that each group holds its own entry
            written = {group.group_name: group for group in groups[3:]}
            for group, sigma_type in zip(groups[1:3], ("early", "late")):
                assert group["sigma_type"] == sigma_type
                written[sigma_type] = group
            for key, entry in [("early", "early_sigma"), ("late", "late_sigma")] + \
                    [(f"ocv_{moment}_{name}", moment) for moment in liberty.LVF_MOMENTS]:
                values = sum(written[key].get_array("values").tolist(), [])
                assert values == pytest.approx(sum(expected[entry], []), rel=1e-6), key

    # check that pin B, without LVF, keeps its four nominal groups alone
    assert [group.group_name for group in timings["B"].groups] == ["cell_rise", "rise_transition",
                                                                     "cell_fall", "fall_transition"]


def garble(lvf, change):
    if change == "row missing":
        lvf["delay"]["std_dev"].pop()
    elif change == "row extra":
        lvf["slew"]["skewness"].append([0.0, 0.0, 0.0])
    elif change == "column missing":
        lvf["slew"]["mean_shift"][1].pop()
    elif change == "column extra":
        lvf["delay"]["skewness"][2].append(0.0)
    elif change == "moment missing":
        del lvf["slew"]["skewness"]
    elif change == "quantity missing":
        del lvf["delay"]
    elif change == "not a number":
        lvf["delay"]["mean_shift"][0][1] = float("nan")
    elif change == "negative std_dev":
        lvf["slew"]["std_dev"][2][2] = -1e-12
    elif change == "early sigma missing":
        del lvf["delay"]["early_sigma"]
    elif change == "late sigma missing":
        del lvf["slew"]["late_sigma"]
    elif change == "early sigma row missing":
        lvf["slew"]["early_sigma"].pop()
    elif change == "late sigma column extra":
        lvf["delay"]["late_sigma"][0].append(0.5)
    elif change == "early sigma infinite":
        lvf["slew"]["early_sigma"][1][0] = float("inf")
    elif change == "late sigma not a number":
        lvf["delay"]["late_sigma"][2][1] = float("nan")
    elif change == "negative early sigma":
        lvf["delay"]["early_sigma"][0][2] = -1e-12
    elif change == "negative late sigma":
        lvf["slew"]["late_sigma"][2][0] = -1e-12
    elif change == "zero early sigma beside a std_dev":
        lvf["delay"]["early_sigma"][1][1] = 0.0
    elif change == "zero late sigma beside a std_dev":
        lvf["slew"]["late_sigma"][0][0] = 0.0


CHANGES = ["row missing", "row extra", "column missing", "column extra", "moment missing", "quantity missing",
           "not a number", "negative std_dev", "early sigma missing", "late sigma missing", "early sigma row missing",
           "late sigma column extra", "early sigma infinite", "late sigma not a number", "negative early sigma",
           "negative late sigma", "zero early sigma beside a std_dev", "zero late sigma beside a std_dev"]


@pytest.mark.parametrize("change", CHANGES)
def test_lvf_that_does_not_fit_is_refused(change):
    model = with_lvf({"A"})
    garble(model.tables[0].lvf, change)
    print(f"{change}: writing should fail")
    with pytest.raises(ValueError, match=re.escape(model.tables[0].label)) as refused:
        liberty.cell_context(model, {})
    print(f"  {refused.value}")


@pytest.mark.parametrize("entry", ["early_sigma", "late_sigma"])
def test_smallest_positive_sigma_is_written(entry):
    model = with_lvf({"A"})
    table = model.tables[0]
    table.lvf["delay"][entry][2][2] = 1e-12
    groups = [group for timing in liberty.cell_context(model, {})["outputs"][0]["timings"]
              for group in timing["tables"]]
    name = "ocv_sigma_" + liberty.TABLE_GROUPS[table.arc.output_edge(table.edge)][0]
    written = next(group for group in groups if group["group"] == name and group["sigma_type"] == entry.split("_")[0])
    print(f"{entry} of 1e-12: {written['entries'].splitlines()[-1].strip()}")
    assert written["entries"].endswith('1e-12"')


def test_zero_std_dev_is_written():
    model = with_lvf({"A", "B"})
    for table in model.tables:
        table.lvf["slew"]["std_dev"][2][2] = 0.0
    context = liberty.cell_context(model, {})
    groups = [table for timing in context["outputs"][0]["timings"] for table in timing["tables"]]
    print(f"{len(groups)} groups written with a zero std_dev in each slew table")
    assert sum(group["group"].startswith("ocv_") for group in groups) == 40


@pytest.mark.parametrize("entries", [("early_sigma",), ("late_sigma",), ("early_sigma", "late_sigma")])
def test_zero_sigma_is_written_where_the_std_dev_is_zero(entries):
    model = with_lvf({"A"})
    lvf = model.tables[1].lvf["delay"]
    lvf["std_dev"][0][1] = 0.0
    for entry in entries:
        lvf[entry][0][1] = 0.0
    groups = [table for timing in liberty.cell_context(model, {})["outputs"][0]["timings"] for table in timing["tables"]]
    print(f"zero {' and '.join(entries)} beside a zero std_dev: {len(groups)} groups written")
    assert sum(group["group"].startswith("ocv_") for group in groups) == 20

    # check that the same zero is refused once the std_dev there is positive
    lvf["std_dev"][0][1] = 1e-12
    with pytest.raises(ValueError, match=re.escape(model.tables[1].label)):
        liberty.cell_context(model, {})


def test_lvf_liberty_is_read_by_opensta_and_yosys_without_a_warning(tmp_path):
    kit = load_kit("sky130A")
    path = liberty.write(tmp_path / "lvf.lib", "lvf", "tt_025C_1v80", 1.8, 25, kit.header, kit.units,
                         [with_lvf({"A", "B"})], "test")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"read [get_name [get_lib_cells */*]]\"\n")
    commands = {"OpenSTA": ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                "Yosys": ["yosys", "-p", f"read_liberty -lib {path}"]}
    for tool, command in commands.items():
        assert shutil.which(command[0]), f"{tool} ({command[0]}) is not on PATH"
        completed = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=120)
        output = completed.stdout + completed.stderr
        print(f"{tool}: status {completed.returncode}, {len(output.splitlines())} lines")
        assert completed.returncode == 0, output
        assert not re.search(r"warning|error", output, re.IGNORECASE), output
        assert {"OpenSTA": "read sky130_fd_sc_hd__nand2_1", "Yosys": "Imported 1 cell types"}[tool] in output, output
