# ------------------------------------------------------------------------------------------
# header.py - shipped Liberty header and library unit conversion
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .. import kit as kitmod


class LibertyError(Exception):
    pass


class HeaderError(LibertyError):
    pass


CELL_START = re.compile(r"^\s*cell\s*\(", re.M)
CHUNK = 1 << 16

TEXT_ATTRIBUTES = ("delay_model", "time_unit", "voltage_unit", "current_unit",
                   "pulling_resistance_unit", "leakage_power_unit", "default_operating_conditions")

NUMBER_ATTRIBUTES = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                     "output_threshold_pct_rise", "output_threshold_pct_fall",
                     "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                     "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                     "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage")


# ------------------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class OperatingConditions:
    name: str
    voltage: float
    process: float
    temperature: float
    tree_type: str


@dataclass(frozen=True)
class Header:
    source: str
    delay_model: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    default_operating_conditions: str
    operating_conditions: OperatingConditions
    voltage_map: dict[str, float]


def shipped_header(corner_name: str = "tt", kit_name: str = "sky130hd") -> Header:
    kit = kitmod.load_kit(kit_name)
    return read_header(kit.shipped_lib(kitmod.corner(corner_name)))


def read_header(path: Path) -> Header:
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"Liberty file not found: {path}")
    text = header_text(path)
    try:
        group = parse_liberty(text)
    except Exception as error:
        raise HeaderError(f"{path}: header is not readable as Liberty ({error})") from None
    return header_from_group(group, str(path))


def header_text(path: Path) -> str:
    """Library text up to its first cell, closed again; the whole text if it has no cell."""
    text = ""
    with open(path, encoding="utf-8", errors="replace") as handle:
        while True:
            chunk = handle.read(CHUNK)
            text += chunk
            match = CELL_START.search(text)
            if match:
                return text[:match.start()] + "}\n"
            if not chunk:
                return text


def header_from_group(group, origin: str) -> Header:
    if group.group_name != "library":
        raise HeaderError(f"{origin}: top group is '{group.group_name}', not library")
    values = {name: text_attribute(group, name, origin) for name in TEXT_ATTRIBUTES}
    values.update({name: number_attribute(group, name, origin) for name in NUMBER_ATTRIBUTES})

    load_unit = single(group, "capacitive_load_unit", origin)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise HeaderError(f"{origin}: capacitive_load_unit is {load_unit!r}, not (value, unit)")
    values["capacitive_load_unit"] = (as_number(load_unit[0], "capacitive_load_unit", origin),
                                      as_text(load_unit[1], "capacitive_load_unit", origin))

    conditions = group.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise HeaderError(f"{origin}: {len(conditions)} operating_conditions groups, not one")
    condition = conditions[0]
    where = f"operating_conditions {condition.args[0] if condition.args else ''}"
    values["operating_conditions"] = OperatingConditions(
        name=as_text(condition.args[0] if condition.args else "", where, origin),
        voltage=number_attribute(condition, "voltage", origin, where),
        process=number_attribute(condition, "process", origin, where),
        temperature=number_attribute(condition, "temperature", origin, where),
        tree_type=text_attribute(condition, "tree_type", origin, where))

    voltage_map = {}
    for entry in group.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise HeaderError(f"{origin}: voltage_map entry {entry!r} is not (name, volts)")
        voltage_map[as_text(entry[0], "voltage_map", origin)] = as_number(entry[1], "voltage_map",
                                                                          origin)
    if not voltage_map:
        raise HeaderError(f"{origin}: library header lacks voltage_map")
    values["voltage_map"] = voltage_map

    return Header(source=origin, **values)


# ------------------------------------------------------------------------------------------
# Attribute access
# ------------------------------------------------------------------------------------------

def single(group, name: str, origin: str, where: str = "library header"):
    found = group.get_attributes(name)
    if not found:
        raise HeaderError(f"{origin}: {where} lacks {name}")
    if len(found) > 1:
        raise HeaderError(f"{origin}: {where} holds {name} {len(found)} times")
    return found[0]


def text_attribute(group, name: str, origin: str, where: str = "library header") -> str:
    return as_text(single(group, name, origin, where), name, origin)


def number_attribute(group, name: str, origin: str, where: str = "library header") -> float:
    return as_number(single(group, name, origin, where), name, origin)


def as_text(value, name: str, origin: str) -> str:
    text = getattr(value, "value", value)
    if isinstance(text, list) and len(text) == 1:
        text = getattr(text[0], "value", text[0])
    if not isinstance(text, str):
        raise HeaderError(f"{origin}: {name} is {value!r}, not text")
    return text


def as_number(value, name: str, origin: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HeaderError(f"{origin}: {name} is {value!r}, not a number")
    return float(value)


# ------------------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------------------

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
BASE_UNITS = {"time": "s", "voltage": "v", "capacitance": "f"}
UNIT_TEXT = re.compile(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)?\s*([A-Za-z]+)\s*")


def unit_scale(quantity: str, header) -> float:
    """SI value of one library unit of `quantity`; `header` needs only the unit attributes."""
    if quantity not in BASE_UNITS:
        raise LibertyError(f"unknown quantity '{quantity}': known are {', '.join(BASE_UNITS)}")
    if quantity == "capacitance":
        value, unit = header.capacitive_load_unit
        return float(value) * prefix_scale(str(unit), quantity, f"({value}, {unit})")
    text = header.time_unit if quantity == "time" else header.voltage_unit
    match = UNIT_TEXT.fullmatch(text)
    if not match:
        raise HeaderError(f"unknown {quantity} unit '{text}'")
    return float(match.group(1) or 1.0) * prefix_scale(match.group(2), quantity, text)


def prefix_scale(unit: str, quantity: str, shown: str) -> float:
    base = BASE_UNITS[quantity]
    prefix = unit[:-1]
    if not unit or unit[-1].lower() != base or prefix not in PREFIXES:
        raise HeaderError(f"unknown {quantity} unit '{shown}'")
    return PREFIXES[prefix]


def to_liberty(value_si: float, quantity: str, header) -> float:
    return value_si / unit_scale(quantity, header)


def from_liberty(value: float, quantity: str, header) -> float:
    return value * unit_scale(quantity, header)
