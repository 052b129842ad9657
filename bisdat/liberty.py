"""Liberty writer"""

from math import isfinite
from pathlib import Path

import jinja2

from bisdat import __version__

_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("bisdat", "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)

TABLE_GROUPS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
LVF_MOMENTS = ("std_dev", "mean_shift", "skewness")
LVF_SIGMAS = {"early": "early_sigma", "late": "late_sigma"}
LVF_ENTRIES = tuple(LVF_SIGMAS.values()) + LVF_MOMENTS


def number(value: float) -> str:
    return f"{value:.7g}"


def row(values) -> str:
    return ", ".join(number(value) for value in values)


def matrix(rows) -> str:
    return ", \\\n                        ".join(f'"{row(values)}"' for values in rows)


def _footprint(name: str) -> str:
    return name.rsplit("_", 1)[0]


def lvf_groups(table, quantity: str, group: str, index: dict) -> list[dict]:
    """Early and late sigma, then the moment tables, of one nominal group on its own index"""
    if quantity not in table.lvf:
        raise ValueError(f"{table.label}: the {quantity} LVF tables are missing")
    entries = {}
    for entry in LVF_ENTRIES:
        rows = table.lvf[quantity].get(entry)
        if rows is None:
            raise ValueError(f"{table.label}: {quantity} {entry} is missing")
        if len(rows) != len(table.grid.slews) or any(len(values) != len(table.grid.loads) for values in rows):
            raise ValueError(f"{table.label}: {quantity} {entry} is not {len(table.grid.slews)} by "
                             f"{len(table.grid.loads)} like its nominal table")
        if not all(isfinite(value) for values in rows for value in values):
            raise ValueError(f"{table.label}: {quantity} {entry} holds a value that is not finite")
        entries[entry] = rows
    if any(value < 0 for values in entries["std_dev"] for value in values):
        raise ValueError(f"{table.label}: {quantity} std_dev holds a negative value")

    # Refuse a tail on or inside the nominal value. A zero sigma passes only where the std_dev is
    # zero too, because a point without spread has both tails on its nominal value.
    for entry in LVF_SIGMAS.values():
        for i, values in enumerate(entries[entry]):
            for j, value in enumerate(values):
                if value < 0 or (value == 0 and entries["std_dev"][i][j] > 0):
                    raise ValueError(f"{table.label}: {quantity} {entry} is {number(value)} at slew "
                                     f"{number(table.grid.slews[i])}, load {number(table.grid.loads[j])}, "
                                     f"where the std_dev is {number(entries['std_dev'][i][j])}")

    groups = [dict(index, group=f"ocv_sigma_{group}", sigma_type=sigma_type, entries=matrix(entries[entry]))
              for sigma_type, entry in LVF_SIGMAS.items()]
    groups += [dict(index, group=f"ocv_{moment}_{group}", entries=matrix(entries[moment])) for moment in LVF_MOMENTS]
    return groups


def cell_context(model, templates: dict) -> dict:
    outputs = []
    max_transition = {}
    for output, function in model.functions.items():
        timings = []
        max_capacitance = float("inf")
        arcs = {}
        for table in model.tables:
            if table.arc.output == output:
                arcs.setdefault(table.arc, []).append(table)
        for arc, tables in arcs.items():
            groups = []
            for table in sorted(tables, key=lambda t: t.arc.output_edge(t.edge), reverse=True):
                size = (len(table.grid.slews), len(table.grid.loads))
                template = templates.setdefault(size, {
                    "name": f"delay_{size[0]}x{size[1]}",
                    "index_1": row(range(1, size[0] + 1)),
                    "index_2": row(range(1, size[1] + 1))})
                delay_group, slew_group = TABLE_GROUPS[table.arc.output_edge(table.edge)]
                for group, column, quantity in ((delay_group, 0, "delay"), (slew_group, 1, "slew")):
                    index = {"template": template["name"], "index_1": row(table.grid.slews),
                             "index_2": row(table.grid.loads), "sigma_type": ""}
                    groups.append(dict(index, group=group, entries=matrix(table.grid.table(column))))
                    if table.lvf is not None:
                        groups += lvf_groups(table, quantity, group, index)
                # keep the pin's limits inside every one of its tables, so that STA reports a slew or
                # load past the end of a table instead of extrapolating from it
                max_capacitance = min(max_capacitance, max(table.grid.loads))
                max_transition[arc.pin] = min(max_transition.get(arc.pin, float("inf")), max(table.grid.slews))
            timings.append({"related_pin": arc.pin, "sense": arc.sense, "when": "", "tables": groups})
        timings.sort(key=lambda timing: timing["related_pin"])
        outputs.append({"name": output, "function": function, "timings": timings,
                        "max_capacitance": number(max_capacitance)})
    inputs = []
    for pin in model.inputs:
        rise, fall = model.capacitance[pin]
        inputs.append({"name": pin, "rise": number(rise), "fall": number(fall),
                       "capacitance": number(0.5 * (rise + fall)),
                       "max_transition": number(max_transition[pin])})
    leakage = [{"when": when, "value": number(value)} for when, value in model.leakage]
    return {
        "name": model.name, "area": number(model.area), "footprint": _footprint(model.name),
        "cell_leakage": number(sum(value for _, value in model.leakage) / len(model.leakage)),
        "leakage": leakage, "inputs": inputs, "outputs": outputs,
    }


def driver_waveforms(slews: list[float], header) -> dict[str, dict]:
    """The kit's straight ramp per edge: the full swing takes the slew over that edge's threshold
    span. Edges whose spans agree share one waveform under the header's name."""
    waveforms = {}
    for edge in ("rise", "fall"):
        span = (getattr(header, f"slew_upper_threshold_pct_{edge}")
                - getattr(header, f"slew_lower_threshold_pct_{edge}")) / 100.0
        full = [slew * header.slew_derate_from_library / span for slew in slews]
        values = [f'"0, {number(0.5 * time)}, {number(time)}"' for time in full]
        waveforms[edge] = {"slews": row(slews), "times": ", \\\n            ".join(values)}
    if waveforms["rise"] == waveforms["fall"]:
        waveform = dict(waveforms["rise"], name=header.driver_waveform_name)
        return {"rise": waveform, "fall": waveform}
    return {edge: dict(waveform, name=f"{header.driver_waveform_name}_{edge}") for edge, waveform in waveforms.items()}


def write(path: Path, library: str, corner: str, vdd: float, temperature: float, header, units,
          models: list, source: str) -> Path:
    """vdd in volts; everything else in the library's units"""
    templates = {}
    cells = [cell_context(model, templates) for model in sorted(models, key=lambda m: m.name)]
    slews = sorted({s for model in models for table in model.tables for s in table.grid.slews})
    slews = sorted(set([min(slews) / 2] + slews + [max(slews) * 2]))
    waveforms = driver_waveforms(slews, header)
    text = _environment.get_template("liberty.lib.j2").render(
        library=library, version=__version__, source=source, h=header, corner=corner,
        vdd=number(vdd / units.voltage), temperature=number(temperature), cells=cells,
        templates=[templates[size] for size in sorted(templates)],
        waveforms=list({waveform["name"]: waveform for waveform in waveforms.values()}.values()),
        waveform_rise=waveforms["rise"]["name"], waveform_fall=waveforms["fall"]["name"],
        max_transition=number(min(float(pin["max_transition"]) for cell in cells for pin in cell["inputs"])))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
