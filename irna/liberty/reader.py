# ------------------------------------------------------------------------------------------
# reader.py - reads an irna Liberty library back into SI values
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from ..table import Table2D, TableError
from .header import Header, LibertyError, as_number, as_text, from_liberty, header_from_group
from .writer import TABLES


@dataclass
class PinView:
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    vil: float | None = None
    vih: float | None = None


@dataclass
class TimingView:
    """The timing groups of one related pin. A non-unate pin may come as one group per
    sense: then `sense` is non_unate, `arcs` holds each group's delay tables by its sense,
    and `tables` the noise tables and the delay tables of the first group."""
    sense: str
    tables: dict[str, Table2D] = field(default_factory=dict)
    arcs: dict[str, dict[str, Table2D]] = field(default_factory=dict)


@dataclass
class CellView:
    area: float
    function: str | None
    pins: dict[str, PinView] = field(default_factory=dict)
    timing: dict[str, TimingView] = field(default_factory=dict)

    def input_capacitance(self) -> dict[tuple[str, str], float]:
        """(pin, edge) -> rise or fall capacitance in F of each input pin."""
        found = {}
        for name, pin in self.pins.items():
            if pin.direction != "input":
                continue
            for edge in ("rise", "fall"):
                value = getattr(pin, f"{edge}_capacitance")
                if value is None:
                    raise LibertyError(f"pin {name} has no {edge}_capacitance")
                found[(name, edge)] = value
        return found


@dataclass
class Library:
    path: Path
    name: str
    header: Header
    cells: dict[str, CellView] = field(default_factory=dict)


# ------------------------------------------------------------------------------------------
# Attribute access
# ------------------------------------------------------------------------------------------

def attribute(group, name: str, where: str, required: bool = True):
    found = group.get_attributes(name)
    if len(found) > 1:
        raise LibertyError(f"{where}: {name} given {len(found)} times")
    if not found:
        if required:
            raise LibertyError(f"{where}: lacks {name}")
        return None
    return found[0]


def group_name(group, where: str) -> str:
    if not group.args:
        raise LibertyError(f"{where}: {group.group_name} group has no name")
    return as_text(group.args[0], group.group_name, where)


def numbers(strings, name: str, where: str) -> list[list[float]]:
    if not isinstance(strings, list) or not strings:
        raise LibertyError(f"{where}: {name} is {strings!r}, not a list of quoted numbers")
    rows = []
    for item in strings:
        line = as_text(item, name, where)
        try:
            rows.append([float(word) for word in line.split(",")])
        except ValueError:
            raise LibertyError(f"{where}: {name} holds a non-number in '{line}'") from None
    return rows


def quantity(value, kind: str, name: str, where: str, header: Header) -> float:
    return from_liberty(as_number(value, name, where), kind, header)


# ------------------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------------------

def read_table(group, header: Header, where: str) -> Table2D:
    quantity_1, quantity_2, quantity_values = TABLES[group.group_name]
    index_1 = numbers(attribute(group, "index_1", where), "index_1", where)
    index_2 = numbers(attribute(group, "index_2", where), "index_2", where)
    values = numbers(attribute(group, "values", where), "values", where)
    if len(index_1) != 1 or len(index_2) != 1:
        raise LibertyError(f"{where}: index_1 and index_2 must each be one quoted list")
    try:
        return Table2D([from_liberty(value, quantity_1, header) for value in index_1[0]],
                       [from_liberty(value, quantity_2, header) for value in index_2[0]],
                       [[from_liberty(value, quantity_values, header) for value in line]
                        for line in values])
    except (TableError, ValueError) as error:
        raise LibertyError(f"{where}: {error}") from None


def read_cell(group, header: Header, input_voltages: dict, origin: str) -> tuple[str, CellView]:
    cell = group_name(group, origin)
    where = f"{origin}: cell {cell}"
    view = CellView(area=as_number(attribute(group, "area", where), "area", where), function=None)

    for pin_group in group.get_groups("pin"):
        pin = group_name(pin_group, where)
        pin_where = f"{where} pin {pin}"
        direction = as_text(attribute(pin_group, "direction", pin_where), "direction", pin_where)
        pin_view = PinView(direction)
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = attribute(pin_group, name, pin_where, required=False)
            if value is not None:
                setattr(pin_view, name, quantity(value, "capacitance", name, pin_where, header))
        voltage_name = attribute(pin_group, "input_voltage", pin_where, required=False)
        if voltage_name is not None:
            voltage_name = as_text(voltage_name, "input_voltage", pin_where)
            if voltage_name not in input_voltages:
                raise LibertyError(f"{pin_where}: input_voltage '{voltage_name}' is not defined")
            pin_view.vil, pin_view.vih = input_voltages[voltage_name]
        function = attribute(pin_group, "function", pin_where, required=False)
        if function is not None:
            if view.function is not None:
                raise LibertyError(f"{where}: more than one pin has a function")
            view.function = as_text(function, "function", pin_where)
        view.pins[pin] = pin_view

        for timing_group in pin_group.get_groups("timing"):
            related = as_text(attribute(timing_group, "related_pin", pin_where), "related_pin",
                           pin_where)
            timing_where = f"{pin_where} timing from {related}"
            sense = as_text(attribute(timing_group, "timing_sense", timing_where), "timing_sense",
                         timing_where)
            tables = {}
            for table_group in timing_group.groups:
                if table_group.group_name in TABLES:
                    tables[table_group.group_name] = read_table(
                        table_group, header, f"{timing_where} table {table_group.group_name}")
            add_timing(view.timing, related, sense, tables, timing_where)
    return cell, view


UNATE = ("positive_unate", "negative_unate")


def add_timing(timing: dict, related: str, sense: str, tables: dict, where: str) -> None:
    delays = {name: table for name, table in tables.items() if not name.startswith("noise")}
    if related not in timing:
        timing[related] = TimingView(sense, dict(tables), {sense: delays})
        return

    # A second group is the other sense of a non-unate pin
    view = timing[related]
    if sense not in UNATE or set(view.arcs) != {other for other in UNATE if other != sense}:
        raise LibertyError(f"{where}: a second timing group for {related}, "
                           f"{sense} after {', '.join(view.arcs)}")
    repeated = sorted(set(tables) & {name for name in view.tables if name.startswith("noise")})
    if repeated:
        raise LibertyError(f"{where}: {', '.join(repeated)} given in two timing groups")
    view.sense = "non_unate"
    view.arcs[sense] = delays
    view.tables.update({name: table for name, table in tables.items() if name.startswith("noise")})


def parsed(path: Path, what: str = "Liberty file"):
    """The top group of a file in Liberty syntax."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{what} not found: {path}")
    try:
        return parse_liberty(path.read_text(encoding="utf-8"))
    except Exception as error:
        raise LibertyError(f"{path}: not readable as Liberty ({error})") from None


# The Liberty lexer takes a Python step for each character of a quoted string, so the values
# lists of a large file are taken out before parsing and read apart
VALUES_LIST = re.compile(r'\bvalues(\s*)\(((?:[ \t\r\n,]|\\\n|"[^"\n]*")*)\)')
QUOTED = re.compile(r'"([^"\n]*)"')
LIST_MARK = "@values "


def parsed_apart(path: Path, what: str = "Liberty file") -> tuple[object, list[list[str]]]:
    """The top group of a file in Liberty syntax, each values list replaced by a mark
    that indexes its quoted strings in the list returned with it."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{what} not found: {path}")
    lists: list[list[str]] = []

    def cut(match: re.Match) -> str:
        lists.append(QUOTED.findall(match[2]))
        return f'values{match[1]}("{LIST_MARK}{len(lists) - 1}")'

    try:
        return parse_liberty(VALUES_LIST.sub(cut, path.read_text(encoding="utf-8"))), lists
    except Exception as error:
        raise LibertyError(f"{path}: not readable as Liberty ({error})") from None


def read_library(path: Path) -> Library:
    path = Path(path)
    group = parsed(path)

    origin = str(path)
    header = header_from_group(group, origin)
    library = Library(path, group_name(group, origin), header)

    input_voltages = {}
    for voltage_group in group.get_groups("input_voltage"):
        name = group_name(voltage_group, origin)
        where = f"{origin}: input_voltage {name}"
        input_voltages[name] = tuple(
            quantity(attribute(voltage_group, key, where), "voltage", key, where, header)
            for key in ("vil", "vih"))

    for cell_group in group.get_groups("cell"):
        name, view = read_cell(cell_group, header, input_voltages, origin)
        if name in library.cells:
            raise LibertyError(f"{origin}: cell {name} given twice")
        library.cells[name] = view
    return library
