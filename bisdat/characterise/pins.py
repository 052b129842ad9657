"""Pin capacitance and leakage"""

from bisdat import decks, netlist
from bisdat.characterise.context import tag

# Pin capacitance deck: first edge and settling time after each edge at the nominal scale, in s
CAP_START = 0.1e-9
CAP_SETTLE = 10e-9


def characterise_pins(context) -> dict:
    """Per supply and cell: pin capacitance (rise, fall) and leakage per state, in library units"""
    jobs = []
    for supply in context.config.supplies:
        for cell in context.config.cells:
            kit_name, inputs, functions = netlist.CELLS[cell][:3]
            slews, loads = context.kit.table_index(kit_name)
            by_pin = {}
            for arc in decks.arcs(inputs, functions):
                by_pin.setdefault(arc.pin, arc)
            for variant in context.config.variants:
                if (variant, supply) in context.unscaled:
                    continue
                name = netlist.liberty_name(cell, variant)
                ratio = max(context.ratios[variant, supply].values())
                setting = context.setting(supply)
                path = context.deck_path(context.netlists[name])
                cap = decks.cap_deck(f"cap-{name}-{tag(supply)}", setting, context.subckts[name], path,
                                     by_pin, slews[len(slews) // 2] * ratio, loads[1],
                                     context.time(CAP_SETTLE) * ratio, context.time(CAP_START))
                leak, conditions = decks.leak_deck(f"leak-{name}-{tag(supply)}", setting,
                                                   context.subckts[name], path, inputs)
                jobs.append((supply, name, list(by_pin), conditions, cap, leak))
    results = context.run([deck for job in jobs for deck in job[4:]], "pin capacitance and leakage",
                          [job[0] for job in jobs])

    # read both decks of each cell
    pins = {}
    for number, (supply, name, pin_names, conditions, _, _) in enumerate(jobs):
        cap, leak = results[2 * number], results[2 * number + 1]
        entry = pins.setdefault((supply, name), {"capacitance": {}, "leakage": [], "failed": []})
        for kind, result in (("capacitance", cap), ("leakage", leak)):
            if result.error:
                entry["failed"].append(f"{kind} run failed twice: {result.tail()}")
        for index, pin in enumerate(pin_names):
            rise = cap.values.get(f"qrise{index}")
            fall = cap.values.get(f"qfall{index}")
            if rise is None or fall is None:
                entry["failed"].append(f"pin {pin} capacitance not measured")
                continue
            # the source delivers the charge of a rising edge, so its current is negative
            entry["capacitance"][pin] = (context.capacitance(-rise / supply), context.capacitance(fall / supply))
        for index, when in enumerate(conditions):
            current = leak.values.get(f"leak{index}")
            if current is None:
                entry["failed"].append(f"leakage {when} not measured")
                continue
            entry["leakage"].append((when, -current * supply / context.units.power))
    return pins
