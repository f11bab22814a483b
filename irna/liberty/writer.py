# ------------------------------------------------------------------------------------------
# writer.py - writes characterisation results as a Liberty library
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import math
from pathlib import Path

from ..files import write_atomic
from ..templates import TemplateValueError, liberty_number, render
from ..table import Table2D, TableError
from .header import Header, LibertyError, to_liberty

LIBRARY_TEMPLATE = "library.lib.j2"

DELAY_TEMPLATE = "irna_delay_{rows}x{columns}"
RAMP_TEMPLATE = "irna_ramp_template"
RAMP_NAME = "irna_ramp"
SUPPLY_NAMES = ("VGND", "VNB", "VPB", "VPWR")
SENSES = ("positive_unate", "negative_unate", "non_unate")
UNATE_SENSES = ("negative_unate", "positive_unate")

# Results measure input slew between 20 % and 80 % of the swing, with no derating
SLEW_THRESHOLDS = (20.0, 80.0)

# Table group -> quantities of index_1, index_2 and values
TABLES = {
    "cell_rise":                 ("time", "capacitance", "time"),
    "cell_fall":                 ("time", "capacitance", "time"),
    "rise_transition":           ("time", "capacitance", "time"),
    "fall_transition":           ("time", "capacitance", "time"),
    "noise_immunity_high":       ("time", "capacitance", "voltage"),
    "noise_immunity_low":        ("time", "capacitance", "voltage"),
    "noise_immunity_above_high": ("time", "capacitance", "voltage"),
    "noise_immunity_below_low":  ("time", "capacitance", "voltage"),
}
NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
NOISE_KINDS = ("high", "low", "above_high", "below_low")


# ------------------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------------------

def need(mapping, key: str, where: str):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where}: expected a mapping, found {type(mapping).__name__}")
    if key not in mapping:
        raise LibertyError(f"{where}: missing '{key}'")
    return mapping[key]


def need_number(mapping, key: str, where: str) -> float:
    value = need(mapping, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: '{key}' is {value!r}, not a finite number")
    return float(value)


def checked_table(data, where: str) -> Table2D:
    if not isinstance(data, dict):
        raise LibertyError(f"{where}: expected a table, found {type(data).__name__}")
    try:
        return Table2D.from_dict(data)
    except (TableError, ValueError, TypeError) as error:
        raise LibertyError(f"{where}: {error}") from None


def check_header(header: Header) -> None:
    if header.delay_model != "table_lookup":
        raise LibertyError(f"{header.source}: delay_model is '{header.delay_model}', "
                           f"the writer gives table_lookup tables")
    lower, upper = SLEW_THRESHOLDS
    thresholds = (header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall,
                  header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall)
    if thresholds != (lower, lower, upper, upper) or header.slew_derate_from_library != 1.0:
        raise LibertyError(f"{header.source}: slew thresholds {thresholds} with derate "
                           f"{header.slew_derate_from_library}; results hold {lower:g}-{upper:g} % "
                           f"slews with derate 1")
    missing = [name for name in SUPPLY_NAMES if name not in header.voltage_map]
    if missing:
        raise LibertyError(f"{header.source}: voltage_map lacks {', '.join(missing)}")


# ------------------------------------------------------------------------------------------
# Library model
# ------------------------------------------------------------------------------------------

def library_table(table: Table2D, group: str, template: str, header: Header) -> dict:
    quantity_1, quantity_2, quantity_values = TABLES[group]
    return {
        "group": group,
        "template": template,
        "index_1": [to_liberty(value, quantity_1, header) for value in table.index_1],
        "index_2": [to_liberty(value, quantity_2, header) for value in table.index_2],
        "values": [[to_liberty(value, quantity_values, header) for value in line]
                   for line in table.values],
    }


def cell_model(result: dict, corner: str, header: Header) -> tuple[dict, list[dict], list[float]]:
    """Template entry of one cell, its input_voltage groups and its NLDM input slews (s)."""
    if not isinstance(result, dict):
        raise LibertyError(f"results entry is {type(result).__name__}, not a mapping")
    cell = need(result, "cell", "results entry")
    where = f"cell {cell}"
    if need(result, "corner", where) != corner:
        raise LibertyError(f"{where}: results are for corner '{result['corner']}', "
                           f"the library for '{corner}'")
    vdd = need_number(result, "vdd", where)
    if abs(vdd - header.voltage_map["VPWR"]) > 1e-9:
        raise LibertyError(f"{where}: vdd {vdd:g} V differs from VPWR "
                           f"{header.voltage_map['VPWR']:g} V in {header.source}")
    area = need_number(result, "area", where)
    inputs = need(result, "inputs", where)
    output = need(result, "output", where)
    function = need(result, "function", where)
    pins = need(result, "pins", where)
    if not isinstance(inputs, list) or not inputs:
        raise LibertyError(f"{where}: 'inputs' is {inputs!r}, not a list of pin names")

    noise_template = f"irna_noise_{cell}"
    input_pins, timings, voltages, slews = [], [], [], []
    for pin in inputs:
        pin_where = f"{where} pin {pin}"
        data = need(pins, pin, f"{where} pins")
        sense = need(data, "sense", pin_where)
        if sense not in SENSES:
            raise LibertyError(f"{pin_where}: sense '{sense}' is none of {', '.join(SENSES)}")
        capacitance = need(data, "capacitance", pin_where)
        rise = need_number(capacitance, "rise", f"{pin_where} capacitance")
        fall = need_number(capacitance, "fall", f"{pin_where} capacitance")
        vil = need_number(data, "vil", pin_where)
        vih = need_number(data, "vih", pin_where)

        # A non-unate pin gets a timing group for each sense, each with the slowest state
        # of that sense, as the kit writes it; with the side pins tied, OpenSTA then times
        # the group that the state allows. Its noise tables go in the first group.
        nldm = need(data, "nldm", pin_where)
        senses = UNATE_SENSES if sense == "non_unate" else (sense,)
        arcs = []
        for arc_sense in senses:
            own = need(nldm, arc_sense, f"{pin_where} nldm") if sense == "non_unate" else nldm
            arc_where = f"{pin_where} {arc_sense} arc" if sense == "non_unate" else pin_where
            tables = []
            for group in NLDM_TABLES:
                table = checked_table(need(own, group, f"{arc_where} nldm"),
                                      f"{arc_where} table {group}")
                slews.extend(table.index_1.tolist())
                template = DELAY_TEMPLATE.format(rows=len(table.index_1),
                                                 columns=len(table.index_2))
                tables.append(library_table(table, group, template, header))
            arcs.append({"related_pin": pin, "sense": arc_sense, "tables": tables, "notes": []})
        tables = arcs[0]["tables"]
        # A noise table is written, or left out by name with its reason, never dropped
        left_out = data.get("noise_left_out", {})
        if not isinstance(left_out, dict) or set(left_out) - set(NOISE_KINDS):
            raise LibertyError(f"{pin_where}: noise_left_out {left_out!r} is not a mapping of "
                               f"noise kinds to reasons")
        noise = data.get("noise", {})
        if len(left_out) < len(NOISE_KINDS):
            noise = need(data, "noise", pin_where)
        notes = []
        for kind in NOISE_KINDS:
            group = f"noise_immunity_{kind}"
            if kind in left_out:
                if kind in noise:
                    raise LibertyError(f"{pin_where}: {group} is given and also left out")
                notes.append(f"{group} left out: {left_out[kind]}")
                continue
            table = checked_table(need(noise, kind, f"{pin_where} noise"),
                                  f"{pin_where} table {group}")
            tables.append(library_table(table, group, noise_template, header))

        voltage_name = f"{cell}_{pin}_input"
        voltages.append({
            "name": voltage_name,
            "vil": to_liberty(vil, "voltage", header),
            "vih": to_liberty(vih, "voltage", header),
            "vimin": to_liberty(0.0, "voltage", header),
            "vimax": to_liberty(vdd, "voltage", header),
        })
        input_pins.append({
            "name": pin,
            "capacitance": to_liberty((rise + fall) / 2, "capacitance", header),
            "rise_capacitance": to_liberty(rise, "capacitance", header),
            "fall_capacitance": to_liberty(fall, "capacitance", header),
            "input_voltage": voltage_name,
        })
        arcs[0]["notes"] = notes
        timings.extend(arcs)

    model = {
        "name": cell,
        "area": area,
        "noise_template": noise_template,
        "inputs": input_pins,
        "output": {"name": output, "function": function},
        "timings": timings,
    }
    return model, voltages, slews


def delay_templates(cells: list[dict]) -> list[dict]:
    """One template for each delay table size, indexed by the first table of that size.

    ABC's Liberty reader fails on a template without indices and on a table whose size
    differs from its template's, so every size gets its own. Each table still gives its own
    indices.
    """
    found: dict = {}
    for cell in cells:
        for timing in cell["timings"]:
            for entry in timing["tables"]:
                if entry["group"] in NLDM_TABLES and entry["template"] not in found:
                    found[entry["template"]] = {"name": entry["template"],
                                                "index_1": entry["index_1"],
                                                "index_2": entry["index_2"]}
    return [found[name] for name in sorted(found)]


def ramp_waveform(slews: list[float], header: Header) -> dict:
    """Straight ramp: the swing takes slew / (upper - lower threshold fraction) end to end."""
    lower, upper = (value / 100 for value in SLEW_THRESHOLDS)
    levels = [0.0, lower, upper, 1.0]

    # Slews that print alike would give a repeated index entry, so merge them as printed
    index_1 = sorted({float(liberty_number(to_liberty(slew, "time", header))) for slew in slews})
    return {
        "index_1": index_1,
        "index_2": levels,
        "values": [[level * slew / (upper - lower) for level in levels] for slew in index_1],
    }


# ------------------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------------------

def library_name(corner: str) -> str:
    return f"irna_sky130_fd_sc_hd__{corner}"


def write_library(results: list[dict], header: Header, corner: str, path: Path,
                  run: dict) -> Path:
    path = Path(path)
    if not results:
        raise LibertyError(f"{path}: no results to write")
    check_header(header)
    run_id = need(run, "id", "run")
    command = need(run, "command", "run")

    cells, voltages, slews = [], [], []
    for result in results:
        model, cell_voltages, cell_slews = cell_model(result, corner, header)
        if any(cell["name"] == model["name"] for cell in cells):
            raise LibertyError(f"cell {model['name']}: given twice")
        cells.append(model)
        voltages.extend(cell_voltages)
        slews.extend(cell_slews)

    try:
        text = render(
            LIBRARY_TEMPLATE, generator=__name__, command=command, run_id=run_id,
            name=library_name(corner), header=header,
            supplies={name: header.voltage_map[name] for name in SUPPLY_NAMES},
            capacitive_load_unit=header.capacitive_load_unit,
            delay_templates=delay_templates(cells), ramp_template=RAMP_TEMPLATE,
            ramp_name=RAMP_NAME, ramp=ramp_waveform(slews, header), input_voltages=voltages,
            cells=cells)
    except TemplateValueError as error:
        raise LibertyError(str(error)) from None

    return write_atomic(path, text)
