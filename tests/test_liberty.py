"""Liberty pin limits"""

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
