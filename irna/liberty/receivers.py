# ------------------------------------------------------------------------------------------
# receivers.py - companion Liberty file of receiver models
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..receiver.tables import Model, SegmentModel, Table
from ..receiver.topology import ReceiverError
from .header import LibertyError, as_text
from .reader import LIST_MARK, numbers, parsed_apart

# Units of the file; the reader takes them from the file's own header
VOLTAGE_UNIT = "1V"
CURRENT_UNIT = "1uA"
CAPACITANCE_UNIT = ("1", "ff")
CURRENT_SCALE = {"1A": 1.0, "1mA": 1e-3, "1uA": 1e-6, "1nA": 1e-9}
CAPACITANCE_SCALE = {"pf": 1e-12, "ff": 1e-15}
VOLTAGE_SCALE = {"1V": 1.0, "1mV": 1e-3}

GROUPS = [("receiver_model", "library"), ("receiver_segment", "receiver_model"),
          ("segment_current", "receiver_segment"), ("segment_capacitance", "receiver_segment")]
ATTRIBUTES = [("cell_name", "receiver_model"), ("pin_name", "receiver_model"),
              ("side_state", "receiver_model"), ("output_pin", "receiver_model"),
              ("form", "receiver_model"), ("nodes", "receiver_model"),
              ("capacitors", "receiver_model"),
              ("terminals", "receiver_segment"), ("gate", "receiver_segment"),
              ("devices", "receiver_segment"), ("node", "segment_current"),
              ("variables", "segment_current"), ("node", "segment_capacitance"),
              ("variable", "segment_capacitance"), ("variables", "segment_capacitance")]


def library_name(corner: str) -> str:
    return f"irna_sky130_fd_sc_hd__{corner}_receivers"


def path_beside(library: Path) -> Path:
    """The companion file's place, in a folder beside the main library. signoff reads every
    .lib file of the library's own folder as the library, so the models keep out of it."""
    return library.parent / "receivers" / f"{library.stem}_receivers{library.suffix}"


# ------------------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------------------

def number(value: float) -> str:
    if not math.isfinite(value):
        raise ReceiverError(f"non-finite value {value} in a receiver table")
    return f"{value:.7g}"


def quoted(values) -> str:
    return '"' + ", ".join(number(float(value)) for value in values) + '"'


def table_lines(table: Table, scale: float, indent: str) -> list[str]:
    lines = [f'{indent}variables : "{" ".join(table.variables)}" ;']
    for position, axis in enumerate(table.axes, 1):
        lines.append(f"{indent}index_{position} ({quoted(axis)}) ;")
    values = table.values / scale
    rows = values.reshape(-1, values.shape[-1]) if values.ndim > 1 else values.reshape(1, -1)
    body = f", \\\n{indent}  ".join(quoted(row) for row in rows)
    lines.append(f"{indent}values ( \\\n{indent}  {body} ) ;")
    return lines


def segment_lines(segment: SegmentModel, indent: str) -> list[str]:
    current_scale = CURRENT_SCALE[CURRENT_UNIT]
    capacitance_scale = CAPACITANCE_SCALE[CAPACITANCE_UNIT[1]] * float(CAPACITANCE_UNIT[0])
    inner = indent + "  "
    lines = [f"{indent}receiver_segment ({segment.name}) {{",
             f'{inner}terminals : "{" ".join(segment.terminals)}" ;',
             f'{inner}gate : "{"pin" if segment.gated else "fixed"}" ;',
             f'{inner}devices : "{" ".join(segment.devices)}" ;']
    for node, table in segment.currents.items():
        lines.append(f"{inner}segment_current (i_{len(lines)}) {{")
        lines.append(f'{inner}  node : "{node}" ;')
        lines += table_lines(table, current_scale, inner + "  ")
        lines.append(f"{inner}}}")
    for (node, variable), table in segment.capacitances.items():
        lines.append(f"{inner}segment_capacitance (c_{len(lines)}) {{")
        lines.append(f'{inner}  node : "{node}" ;')
        lines.append(f'{inner}  variable : "{variable}" ;')
        lines += table_lines(table, capacitance_scale, inner + "  ")
        lines.append(f"{inner}}}")
    lines.append(f"{indent}}}")
    return lines


def model_lines(model: Model, indent: str) -> list[str]:
    inner = indent + "  "
    state = " ".join(f"{pin}={value}" for pin, value in sorted(model.state.items()))
    lines = [f'{indent}receiver_model ("{model.key}") {{',
             f'{inner}cell_name : "{model.cell}" ;',
             f'{inner}pin_name : "{model.pin}" ;',
             f'{inner}side_state : "{state}" ;',
             f'{inner}output_pin : "{model.output}" ;',
             f'{inner}form : "{model.form}" ;',
             f'{inner}nodes : "{" ".join(model.nodes)}" ;',
             f'{inner}capacitors : "{capacitor_text(model.capacitors)}" ;']
    for segment in model.segments:
        lines += segment_lines(segment, inner)
    lines.append(f"{indent}}}")
    return lines


def capacitor_text(capacitors) -> str:
    """Extracted capacitors as 'END END VALUE' in fF, comma separated; an end is vin, a node
    of the model or fixed."""
    scale = CAPACITANCE_SCALE[CAPACITANCE_UNIT[1]] * float(CAPACITANCE_UNIT[0])
    return ", ".join(f"{first} {second} {number(value / scale)}"
                     for first, second, value in capacitors)


def read_capacitors(text_value: str, nodes: list[str], scale: float, where: str) -> list:
    found = []
    for item in (part.strip() for part in text_value.split(",") if part.strip()):
        words = item.split()
        try:
            first, second, value = words[0], words[1], float(words[2]) * scale
        except (IndexError, ValueError):
            raise LibertyError(f"{where}: capacitor '{item}' is not 'END END VALUE'") from None
        if len(words) != 3:
            raise LibertyError(f"{where}: capacitor '{item}' is not 'END END VALUE'")
        if not {first, second} <= set(nodes) | {"vin", "fixed"}:
            raise LibertyError(f"{where}: capacitor '{item}' names an unknown end")
        found.append((first, second, value))
    return found


def write_models(models: list[Model], corner: str, vdd: float, temperature: float,
                 path: Path, run: dict, left_out: list[str]) -> Path:
    """The models sit at library level, outside any cell group, because OpenSTA compares
    the cells of libraries read together and would warn on every cell of a second file
    that lacks the first one's ports and arcs. Written to a temporary name and moved into
    place, so that a failed write leaves no file."""
    lines = [f"/* {library_name(corner)}: receiver models of irna, generated by "
             f"irna/liberty/receivers.py; do not edit",
             f"   run {run['id']}",
             f"   command {run['command']}"]
    for entry in left_out:
        lines.append(f"   left out: {entry}")
    lines += ["*/", f"library ({library_name(corner)}) {{",
              '  delay_model : "table_lookup" ;',
              '  time_unit : "1ns" ;',
              f'  voltage_unit : "{VOLTAGE_UNIT}" ;',
              f'  current_unit : "{CURRENT_UNIT}" ;',
              f"  capacitive_load_unit ({CAPACITANCE_UNIT[0]}, {CAPACITANCE_UNIT[1]}) ;",
              f"  nom_voltage : {number(vdd)} ;",
              f"  nom_temperature : {number(temperature)} ;",
              "  nom_process : 1 ;"]
    for name, parent in GROUPS:
        lines.append(f"  define_group ({name}, {parent}) ;")
    for name, group in ATTRIBUTES:
        lines.append(f"  define ({name}, {group}, string) ;")
    for model in sorted(models, key=lambda model: model.key):
        lines += model_lines(model, "  ")
    lines.append("}")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path


# ------------------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------------------

def single(group, name: str, where: str):
    found = group.get_attributes(name) if hasattr(group, "get_attributes") else []
    if len(found) != 1:
        raise LibertyError(f"{where}: {name} given {len(found)} times, expected once")
    return found[0]


def text(group, name: str, where: str) -> str:
    return as_text(single(group, name, where), name, where)


def numbers_of(value, name: str, where: str) -> list[list[float]]:
    return numbers(value if isinstance(value, list) else [value], name, where)


def read_table(group, scale: float, where: str, lists: list[list[str]]) -> Table:
    variables = text(group, "variables", where).split()
    axes = []
    for position in range(1, len(variables) + 1):
        rows = numbers_of(single(group, f"index_{position}", where), f"index_{position}", where)
        if len(rows) != 1:
            raise LibertyError(f"{where}: index_{position} must be one quoted list")
        axes.append(rows[0])
    mark = as_text(single(group, "values", where), "values", where)
    if not mark.startswith(LIST_MARK) or not mark[len(LIST_MARK):].isdigit() \
            or int(mark[len(LIST_MARK):]) >= len(lists):
        raise LibertyError(f"{where}: values are not a list of quoted numbers")
    rows = numbers(lists[int(mark[len(LIST_MARK):])], "values", where)
    shape = tuple(len(axis) for axis in axes)
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise LibertyError(f"{where}: values rows differ in length") from None
    if values.size != int(np.prod(shape)) or values.shape[-1] != shape[-1]:
        raise LibertyError(f"{where}: values hold {values.size} numbers in rows of "
                           f"{values.shape[-1] if values.ndim > 1 else values.size}, axes {shape}")
    try:
        return Table(variables, axes, values.reshape(shape) * scale)
    except ReceiverError as error:
        raise LibertyError(f"{where}: {error}") from None


def read_models(path: Path) -> dict[str, Model]:
    """Every receiver model of a companion file, by CELL/PIN/STATE."""
    path = Path(path)
    library, lists = parsed_apart(path, "receiver model file")
    origin = str(path)
    current_unit = text(library, "current_unit", origin)
    voltage_unit = text(library, "voltage_unit", origin)
    load_unit = single(library, "capacitive_load_unit", origin)
    if current_unit not in CURRENT_SCALE or voltage_unit not in VOLTAGE_SCALE:
        raise LibertyError(f"{origin}: units {current_unit} and {voltage_unit} are not read")
    try:
        load_scale = float(load_unit[0]) * CAPACITANCE_SCALE[str(load_unit[1]).lower()]
    except (KeyError, ValueError, IndexError, TypeError):
        raise LibertyError(f"{origin}: capacitive_load_unit {load_unit!r} is not read") from None
    if voltage_unit != "1V":
        raise LibertyError(f"{origin}: voltage_unit {voltage_unit}; tables are read in volts")
    vdd = float(single(library, "nom_voltage", origin))

    models = {}
    for model_group in library.get_groups("receiver_model"):
        where = f"{origin}: receiver_model"
        cell = text(model_group, "cell_name", where)
        pin = text(model_group, "pin_name", where)
        where = f"{origin}: receiver_model of {cell} pin {pin}"
        state = {}
        for word in text(model_group, "side_state", where).split():
            name, _, value = word.partition("=")
            if value not in ("0", "1"):
                raise LibertyError(f"{where}: side_state entry '{word}' is not PIN=0|1")
            state[name] = int(value)
        segments = []
        for segment_group in model_group.get_groups("receiver_segment"):
            name = as_text(segment_group.args[0], "receiver_segment", where)
            segment_where = f"{where} segment {name}"
            terminals = tuple(text(segment_group, "terminals", segment_where).split())
            gate = text(segment_group, "gate", segment_where)
            if len(terminals) != 2 or gate not in ("pin", "fixed"):
                raise LibertyError(f"{segment_where}: terminals {terminals} or gate "
                                   f"'{gate}' unreadable")
            currents, capacitances = {}, {}
            for group in segment_group.get_groups("segment_current"):
                node = text(group, "node", segment_where)
                currents[node] = read_table(group, CURRENT_SCALE[current_unit],
                                            f"{segment_where} current {node}", lists)
            for group in segment_group.get_groups("segment_capacitance"):
                node = text(group, "node", segment_where)
                variable = text(group, "variable", segment_where)
                capacitances[(node, variable)] = read_table(
                    group, load_scale, f"{segment_where} capacitance {node} {variable}", lists)
            segments.append(SegmentModel(
                name, terminals, gate == "pin",
                text(segment_group, "devices", segment_where).split(), currents,
                capacitances))
        nodes = text(model_group, "nodes", where).split()
        linear = read_capacitors(text(model_group, "capacitors", where), nodes, load_scale,
                                 where)
        model = Model(cell, pin, state, text(model_group, "output_pin", where),
                      text(model_group, "form", where), nodes, vdd, segments,
                      capacitors=linear)
        check_model(model, where)
        if model.key in models:
            raise LibertyError(f"{where}: model {model.key} given twice")
        models[model.key] = model
    return models


def check_model(model: Model, where: str) -> None:
    """Every node has a current and a capacitance to itself, and each table's variables
    are the pin or nodes of the model."""
    if not model.segments or model.output not in model.nodes:
        raise LibertyError(f"{where}: no segments, or output {model.output} not a node")
    known = set(model.nodes) | {"vin"}
    for node in model.nodes:
        if not any(node in segment.currents for segment in model.segments):
            raise LibertyError(f"{where}: node {node} has no current table")
        if not any((node, node) in segment.capacitances for segment in model.segments):
            raise LibertyError(f"{where}: node {node} has no capacitance to itself")
    for segment in model.segments:
        for table in list(segment.currents.values()) + list(segment.capacitances.values()):
            if set(table.variables) - known:
                raise LibertyError(f"{where}: segment {segment.name} table over unknown "
                                   f"{sorted(set(table.variables) - known)}")
