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


def scale_slews(context):
    """Each variant's inverter sets its own scale, because a standard-Vt PMOS slows down far
    less near threshold than the high-Vt one of the baseline"""
    nominal_supply = context.kit.nom_voltage
    supplies = sorted(set(context.config.supplies) | {nominal_supply}, reverse=True)
    for variant in context.config.variants:
        inverter = netlist.liberty_name("INV", variant)
        path = context.build / "netlists" / "fo4" / f"{inverter}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        subckt = netlist.build_subckt(context.kit, "INV", variant)
        path.write_text(netlist.netlist_text(subckt))
        for supply in supplies:
            measured = fo4_edges(context, variant, supply, subckt, path)
            if isinstance(measured, str):
                context.unscaled[variant, supply] = measured
            else:
                context.fo4[variant, supply] = measured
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


def fo4_edges(context, variant: str, supply: float, subckt, path: Path):
    """Rise and fall slew of the chain's output in library units, or the reason it failed"""
    settle = context.time(FO4_SETTLE) * (context.kit.nom_voltage / supply) ** 3
    errors = 0
    for attempt in range(FO4_RETRIES + 1):
        deck = decks.fo4_deck(f"fo4-{variant}-{tag(supply)}", context.setting(supply), subckt,
                              context.deck_path(path), context.time(FO4_SLEW), context.time(T_START), settle)
        result = context.run([deck])[0]
        if result.error:
            errors += 1
            if errors > RETRIES:
                return f"fanout-of-four run failed {errors} times: {result.tail()}"
        elif not result.failed:
            return {edge: context.time(result.values[edge]) for edge in ("rise", "fall")}
        settle *= 2
    return (f"fanout-of-four output never settled ({result.failed} not measured) after "
            f"{FO4_RETRIES} doublings of the transient")
