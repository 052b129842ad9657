"""Slew scale from the fanout-of-four inverter"""

from pathlib import Path

from bisdat import decks, netlist
from bisdat.characterise.context import RETRIES, T_START, tag

# The inverter chain sets every later transient length, so it may double its own length more
# often: a high-Vt PMOS below threshold is slower than the nominal one by three decades or more
FO4_RETRIES = 12

# Input slew of the fanout-of-four chain and its first settling time at the nominal supply, in s
FO4_SLEW = 0.1e-9
FO4_SETTLE = 2e-9

EDGES = ("rise", "fall")

# Measures of the chain deck: the output's slews, and the measured stage's delays
MEASURES = ("rise", "fall", "delay_rise", "delay_fall")


def scale_slews(context):
    """Each variant's inverter sets its own scale, because a standard-Vt PMOS slows down far
    less near threshold than the high-Vt one of the baseline"""
    nominal_supply = context.kit.nom_voltage
    supplies = sorted(set(context.config.supplies) | {nominal_supply}, reverse=True)
    chains = {}
    for variant in context.config.variants:
        inverter = netlist.liberty_name("INV", variant)
        path = context.build / "netlists" / "fo4" / f"{inverter}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        subckt = netlist.build_subckt(context.kit, "INV", variant)
        path.write_text(netlist.netlist_text(subckt))
        chains.update({(variant, supply): (subckt, path) for supply in supplies})

    for key, measured in fo4_edges(context, chains).items():
        if isinstance(measured, str):
            context.unscaled[key] = measured
        else:
            context.fo4[key] = {edge: measured[edge] for edge in EDGES}
            context.fo4_delays[key] = {edge: measured[f"delay_{edge}"] for edge in EDGES}

    for variant in context.config.variants:
        for supply in supplies:
            if (variant, supply) in context.unscaled:
                continue
            if (variant, nominal_supply) in context.unscaled:
                context.unscaled[variant, supply] = (f"no slew scale, because at the nominal supply the "
                                                     f"{context.unscaled[variant, nominal_supply]}")
                continue
            nominal = context.fo4[variant, nominal_supply]
            context.ratios[variant, supply] = {edge: context.fo4[variant, supply][edge] / nominal[edge]
                                               for edge in ("rise", "fall")}


def fo4_edges(context, chains: dict) -> dict:
    """Rise and fall slew of each chain's output, and the measured stage's delay of each output
    edge (delay_rise, delay_fall), in library units, or the reason the chain failed. Every chain
    that is still open runs in the same round, and doubles its settling time for the next."""
    settle = {key: context.time(FO4_SETTLE) * (context.kit.nom_voltage / key[1]) ** 3 for key in chains}
    errors = dict.fromkeys(chains, 0)
    missing = dict.fromkeys(chains)
    found = {}
    for attempt in range(FO4_RETRIES + 1):
        open_keys = [key for key in chains if key not in found]
        if not open_keys:
            break
        deck_list = [decks.fo4_deck(f"fo4-{variant}-{tag(supply)}", context.setting(supply), chains[variant, supply][0],
                                    context.deck_path(chains[variant, supply][1]), context.time(FO4_SLEW),
                                    context.time(T_START), settle[variant, supply])
                     for variant, supply in open_keys]
        for key, result in zip(open_keys, context.run(deck_list, f"fanout-of-four try {attempt + 1}",
                                                         [supply for _, supply in open_keys])):
            if result.error:
                errors[key] += 1
                if errors[key] > RETRIES:
                    found[key] = f"fanout-of-four run failed {errors[key]} times: {result.tail()}"
            else:
                missing[key] = [name for name in MEASURES if name not in result.values]
                if not missing[key]:
                    found[key] = {name: context.time(result.values[name]) for name in MEASURES}
            settle[key] *= 2
    for key in chains:
        found.setdefault(key, f"fanout-of-four output never settled ({missing[key]} not measured) after "
                              f"{FO4_RETRIES} doublings of the transient")
    return found
