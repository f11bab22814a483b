# ------------------------------------------------------------------------------------------
# paths.py - chain delays from OpenSTA against one ngspice run
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import itertools
import math
import re
import shutil
import subprocess
import sys
import tomllib
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import sympy
from liberty.parser import parse_liberty

from .. import cell as cellmod
from .. import config as configmod
from .. import kit as kitmod
from .. import netlist as netlistmod
from .. import spice
from ..templates import deck_number

# Bound, stimuli and path shape
BOUND_PCT    = 10.0
SLEWS        = (40e-12, 400e-12)
LOADS        = (2e-15, 30e-15)
MIN_PATHS    = 3
MIN_STAGES   = 4
MAX_STAGES   = 6
FANOUT_NET   = 2
FANOUT_LOADS = 2

# Report and simulation
STA_DIGITS       = 4
CAP_TOLERANCE_FF = 1e-3
START            = 100e-12
TSTEP            = 10e-12
RAIL_SHARE       = 0.10

# Each input edge waits this long per stage (plus two) before the next one starts; the
# output level checks fail the run if that was too short for a slow chain.
STAGE_TIME = 0.5e-9

TOP        = "irna_paths"
PROCEDURES = Path(__file__).resolve().parents[2] / "sta" / "paths.tcl"
EDGES      = ("rise", "fall")
SENSES     = ("positive_unate", "negative_unate", "non_unate")
SYMBOLS    = {"^": "rise", "v": "fall"}
CAP_UNITS  = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}

# Liberty defaults, as OpenSTA applies them when the library leaves them out
THRESHOLD_DEFAULTS = {
    "input_threshold_pct_rise":      50.0,
    "input_threshold_pct_fall":      50.0,
    "output_threshold_pct_rise":     50.0,
    "output_threshold_pct_fall":     50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}


class PathsError(Exception):
    pass


def flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def short(cell: str) -> str:
    return cell.split("__")[-1]


# ------------------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------------------

@dataclass
class LibertyCell:
    name: str
    inputs: list[str]
    output: str
    function: str
    logic: cellmod.Logic
    capacitance: dict[str, dict[str, float]]
    arcs: dict[str, list[str]]


@dataclass
class Library:
    path: Path
    cells: dict[str, LibertyCell]
    skipped: dict[str, str]
    thresholds: dict[str, float]
    derate: float
    nom_voltage: float | None

    def level(self, kind: str, edge: str) -> float:
        return self.thresholds[f"{kind}_threshold_pct_{edge}"] / 100

    def ramp(self, slew: float, edge: str) -> float:
        """Full-swing time of a straight ramp that crosses the slew thresholds slew * derate apart."""
        span = self.level("slew_upper", edge) - self.level("slew_lower", edge)
        return slew * self.derate / span


def unquote(value) -> str:
    return str(value).strip().strip('"')


def cap_scale(group, origin: str) -> float:
    unit = group.get("capacitive_load_unit")
    if not unit or len(unit) != 2:
        raise PathsError(f"{origin}: no capacitive_load_unit")
    name = unquote(unit[1]).lower()
    if name not in CAP_UNITS:
        raise PathsError(f"{origin}: capacitive_load_unit '{name}' is not one of {', '.join(CAP_UNITS)}")
    return float(unit[0]) * CAP_UNITS[name]


def read_cell(group, scale: float) -> LibertyCell | str:
    """The cell, or the reason it cannot stand in a chain."""
    name = unquote(group.args[0])
    for kind in ("ff", "latch", "statetable", "bus", "bundle"):
        if group.get_groups(kind):
            return f"has a {kind} group"

    pins = {unquote(pin.args[0]): pin for pin in group.get_groups("pin")}
    inputs = [pin for pin, body in pins.items() if unquote(body.get("direction")) == "input"]
    outputs = [pin for pin, body in pins.items() if unquote(body.get("direction")) == "output"]
    if len(outputs) != 1:
        return f"has {len(outputs)} outputs"
    if not inputs:
        return "has no inputs"
    if len(inputs) > cellmod.MAX_INPUTS:
        return f"has {len(inputs)} inputs"
    output = pins[outputs[0]]
    if output.get("function") is None:
        return "output has no function"

    function = unquote(output.get("function"))
    expression = output.get_boolean_function("function")
    unknown = {symbol.name for symbol in expression.free_symbols} - set(inputs)
    if unknown:
        return f"function names {', '.join(sorted(unknown))}, which are not input pins"

    logic = cellmod.Logic(list(inputs))
    for vector in cellmod.vectors(inputs):
        values = {symbol: sympy.true if vector[symbol.name] else sympy.false
                  for symbol in expression.free_symbols}
        logic.table[logic.key(vector)] = int(bool(expression.xreplace(values)))
    for pin in inputs:
        if not logic.sensitising(pin):
            return f"input {pin} never changes the output"

    capacitance = {}
    for pin in inputs:
        body = pins[pin]
        plain = float(body.get("capacitance", 0.0))
        capacitance[pin] = {edge: float(body.get(f"{edge}_capacitance", plain)) * scale
                            for edge in EDGES}

    # A missing timing_sense is kept as an empty string and fails where the sense is counted
    arcs: dict[str, list[str]] = {}
    for timing in output.get_groups("timing"):
        if unquote(timing.get("timing_type", "combinational")) != "combinational":
            continue
        for related in unquote(timing.get("related_pin", "")).split():
            arcs.setdefault(related, []).append(unquote(timing.get("timing_sense", "")))

    return LibertyCell(name, inputs, outputs[0], function, logic, capacitance, arcs)


def read_liberty(path: Path) -> Library:
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"Liberty not found: {path}")
    try:
        group = parse_liberty(path.read_text())
    except Exception as error:
        raise PathsError(f"{path}: Liberty does not parse ({error})") from None
    if group.group_name != "library":
        raise PathsError(f"{path}: top group is '{group.group_name}', not 'library'")

    scale = cap_scale(group, str(path))
    thresholds = {key: float(group.get(key, default)) for key, default in THRESHOLD_DEFAULTS.items()}
    derate = float(group.get("slew_derate_from_library", 1.0))
    nominal = group.get("nom_voltage")

    cells, skipped = {}, {}
    for body in group.get_groups("cell"):
        found = read_cell(body, scale)
        if isinstance(found, str):
            skipped[unquote(body.args[0])] = found
        else:
            cells[found.name] = found
    return Library(path, cells, skipped, thresholds, derate,
                   None if nominal is None else float(nominal))


# ------------------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------------------

@dataclass
class Stage:
    cell: str
    pin: str
    state: dict[str, int]
    inverting: bool

    @property
    def label(self) -> str:
        return f"{short(self.cell)}.{self.pin}({cellmod.state_name(self.state)})"


@dataclass
class Chain:
    name: str
    stages: list[Stage]
    loads: dict[int, list[Stage]] = field(default_factory=dict)

    @property
    def inverting(self) -> bool:
        return sum(stage.inverting for stage in self.stages) % 2 == 1

    def net_edges(self, output_edge: str) -> list[str]:
        """Edge on each net, input port first, for the given output edge."""
        edges = [output_edge]
        for stage in reversed(self.stages):
            edges.append(flip(edges[-1]) if stage.inverting else edges[-1])
        return edges[::-1]

    def output_level(self, input_level: int) -> int:
        return input_level ^ int(self.inverting)

    def net(self, k: int) -> str:
        if k == 0:
            return f"{self.name}_in"
        if k == len(self.stages):
            return f"{self.name}_out"
        return f"{self.name}_n{k}"

    def instances(self) -> list[tuple[str, Stage, int, int | None]]:
        """Instance name, stage, input net and output net (None for an extra load)."""
        items = [(f"{self.name}_u{k + 1}", stage, k, k + 1) for k, stage in enumerate(self.stages)]
        for k, loads in sorted(self.loads.items()):
            items += [(f"{self.name}_l{k}_{j + 1}", stage, k, None) for j, stage in enumerate(loads)]
        return items

    def describe(self) -> str:
        route = " -> ".join(["in"] + [stage.label for stage in self.stages] + ["out"])
        for k, loads in sorted(self.loads.items()):
            route += f"; {self.net(k)} also drives " + ", ".join(stage.label for stage in loads)
        return f"{self.name}: {route}"


def stage_options(library: Library, cells: list[str], states: dict | None = None) -> list[Stage]:
    """One stage per input pin, cells taken in turn so that neighbours differ.

    states maps (cell, pin) to the side state to use; a pin not in it takes its first
    sensitising state.
    """
    groups = []
    for name in cells:
        cell = library.cells[name]
        options = []
        for pin in cell.inputs:
            state = (states or {}).get((name, pin)) or cell.logic.sensitising(pin)[0]
            options.append(Stage(name, pin, state, cell.logic.is_inverting(pin, state)))
        groups.append(options)
    return [stage for row in itertools.zip_longest(*groups) for stage in row if stage]


def candidate_stages(library: Library, cells: list[str]) -> list[Stage]:
    """Every sensitising state of each pin that has more than one."""
    found = []
    for name in cells:
        cell = library.cells[name]
        for pin in cell.inputs:
            states = cell.logic.sensitising(pin)
            if len(states) > 1:
                found += [Stage(name, pin, state, cell.logic.is_inverting(pin, state))
                          for state in states]
    return found


def slowest_of(delays: dict[tuple, float]) -> dict[tuple, str]:
    """(cell, pin) -> the state whose delays, summed over edges, slews and loads, are largest.

    delays maps (cell, pin, state name) to that sum; the earlier state wins a tie.
    """
    best: dict[tuple, tuple] = {}
    for (cell, pin, state), total in delays.items():
        if not math.isfinite(total):
            raise PathsError(f"{cell}.{pin} state {state}: delay sum {total}")
        if (cell, pin) not in best or total > best[(cell, pin)][1]:
            best[(cell, pin)] = (state, total)
    return {key: value[0] for key, value in best.items()}


def slowest_states(library: Library, cells: list[str], netlists: dict, corner, models: list[str],
                   options: str, folder: Path) -> dict[tuple, dict]:
    """The side state of each pin with several: the slowest in one-stage ngspice runs.

    The Liberty tables hold the slowest sensitising state at each point, as signoff requires
    of a table without `when`, so the chains run each stage in the state that is slowest in
    a one-stage run at the check's slews and loads.
    """
    candidates = candidate_stages(library, cells)
    if not candidates:
        return {}
    chains = [Chain(f"q{k + 1}", [stage]) for k, stage in enumerate(candidates)]
    # A one-stage run gets the time of a whole chain, since a slow state settles late
    deck = spice_deck(library, chains, netlists, corner, models, options, SLEWS, LOADS,
                      stages=MAX_STAGES)
    measured = spice_delays(run_spice(deck, folder), chains, SLEWS, LOADS, corner.vdd)
    sums: dict[tuple, float] = {}
    states = {}
    for chain, stage in zip(chains, candidates):
        name = cellmod.state_name(stage.state)
        states[(stage.cell, stage.pin, name)] = stage.state
        sums[(stage.cell, stage.pin, name)] = sum(
            measured[key(chain.name, slew * 1e12, load * 1e15, edge)]
            for slew, load, edge in itertools.product(SLEWS, LOADS, EDGES))
    return {(cell, pin): states[(cell, pin, name)] for (cell, pin), name in slowest_of(sums).items()}


def build_chains(library: Library, cells: list[str], states: dict | None = None) -> list[Chain]:
    options = stage_options(library, cells, states)
    if not options:
        raise PathsError("no cell to build a chain from")
    count = max(MIN_PATHS, math.ceil(len(options) / MAX_STAGES))
    length = max(MIN_STAGES, math.ceil(len(options) / count))
    chains = []
    for k in range(count):
        # Once every pin has had its turn, each further path starts one option later, so
        # that a short option list does not give identical paths.
        start = k * length + (k * length) // len(options)
        stages = [options[(start + i) % len(options)] for i in range(length)]
        chains.append(Chain(f"p{k + 1}", stages))
    chains[0].loads[FANOUT_NET] = [options[i % len(options)] for i in range(FANOUT_LOADS)]
    return chains


def check_arcs(library: Library, chains: list[Chain]) -> None:
    for chain in chains:
        for _, stage, _, _ in chain.instances():
            cell = library.cells[stage.cell]
            if stage.pin not in cell.arcs:
                raise PathsError(f"{library.path}: {stage.cell} has no combinational arc "
                                 f"from {stage.pin} to {cell.output}")


def non_unate_arcs(library: Library, chains: list[Chain]) -> dict[str, list[str]]:
    """Label of each timed stage whose Liberty timing_sense is non_unate, with its chains."""
    found: dict[str, list[str]] = {}
    for chain in chains:
        for stage in chain.stages:
            cell = library.cells[stage.cell]
            senses = cell.arcs.get(stage.pin, [])
            for sense in senses:
                if sense not in SENSES:
                    written = f"timing_sense '{sense}'" if sense else "no timing_sense"
                    raise PathsError(f"{library.path}: {stage.cell} arc from {stage.pin} has "
                                     f"{written}, not one of {', '.join(SENSES)}")
            # A non-unate pin comes as one non_unate group or as a group for each sense
            if "non_unate" in senses or {"positive_unate", "negative_unate"} <= set(senses):
                names = found.setdefault(stage.label, [])
                if chain.name not in names:
                    names.append(chain.name)
    return found


# ------------------------------------------------------------------------------------------
# Fixed paths
# ------------------------------------------------------------------------------------------

FIXED_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
GENERATED_NAME = re.compile(r"^[pq]\d+$")
FIXED_KEYS = {"name", "about", "stages", "fanout", "slews_ps", "loads_ff"}


@dataclass
class Fixed:
    """A path named in the fixed-paths file, timed at its own input transitions and loads."""
    chain: Chain
    about: str
    slews: tuple[float, ...]
    loads: tuple[float, ...]


def fixed_stage(library: Library, cells: list[str], text, where: str,
                states: dict | None = None) -> Stage:
    """CELL.PIN in the side state that states gives the pin (that of the generated chains),
    or in its first sensitising state."""
    if not isinstance(text, str) or text.count(".") != 1:
        raise PathsError(f"{where}: stage {text!r} is not CELL.PIN")
    name, pin = text.split(".")
    if name not in cells:
        raise PathsError(f"{where}: {name} is not among the cells of this run")
    cell = library.cells[name]
    if pin not in cell.inputs:
        raise PathsError(f"{where}: {name} has no input pin {pin}")
    state = (states or {}).get((name, pin)) or cell.logic.sensitising(pin)[0]
    return Stage(name, pin, state, cell.logic.is_inverting(pin, state))


def positive_values(entry: dict, field_name: str, where: str) -> tuple[float, ...]:
    values = entry.get(field_name)
    if not isinstance(values, list) or not values:
        raise PathsError(f"{where}: {field_name} is not a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise PathsError(f"{where}: {field_name} holds {value!r}, not a positive number")
    if len(set(values)) != len(values):
        raise PathsError(f"{where}: {field_name} repeats a value")
    return tuple(float(value) for value in values)


def read_fixed(path: Path, library: Library, cells: list[str],
               states: dict | None = None) -> list[Fixed]:
    """The paths of a fixed-paths file ([[path]] entries; see signoff/paths.toml), each stage
    in the side state that states gives its pin (see fixed_stage)."""
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"fixed paths not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PathsError(f"{path}: does not parse ({error})") from None
    entries = data.get("path")
    if set(data) != {"path"} or not isinstance(entries, list) or not entries:
        raise PathsError(f"{path}: holds {', '.join(sorted(data)) or 'nothing'}, not only "
                         f"[[path]] entries")

    found: list[Fixed] = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: path {number}"
        if not isinstance(entry, dict):
            raise PathsError(f"{where}: is not a table")
        unknown = sorted(set(entry) - FIXED_KEYS)
        missing = sorted(FIXED_KEYS - {"fanout"} - set(entry))
        if unknown or missing:
            raise PathsError(f"{where}: unknown keys {unknown}, missing keys {missing}")
        name = entry["name"]
        if not isinstance(name, str) or not FIXED_NAME.match(name) or GENERATED_NAME.match(name):
            raise PathsError(f"{where}: name {name!r} is not a lower-case identifier apart from "
                             f"the generated p1, q1, ...")
        if name in (item.chain.name for item in found):
            raise PathsError(f"{where}: name {name} is used twice")
        where = f"{path}: path {name}"
        if not isinstance(entry["about"], str) or not entry["about"].strip():
            raise PathsError(f"{where}: about is empty")
        stages = entry["stages"]
        if not isinstance(stages, list) or not stages:
            raise PathsError(f"{where}: stages is not a list of CELL.PIN")
        chain = Chain(name, [fixed_stage(library, cells, text, where, states) for text in stages])
        fanout = entry.get("fanout", {})
        if not isinstance(fanout, dict):
            raise PathsError(f"{where}: fanout is not a table of net numbers")
        for net, loads in fanout.items():
            if not net.isdigit() or not 1 <= int(net) < len(stages):
                raise PathsError(f"{where}: fanout net {net!r} is not between two stages "
                                 f"(1 to {len(stages) - 1})")
            if not isinstance(loads, list) or not loads:
                raise PathsError(f"{where}: fanout of net {net} is not a list of CELL.PIN")
            chain.loads[int(net)] = [fixed_stage(library, cells, text, where, states)
                                     for text in loads]
        found.append(Fixed(chain, entry["about"].strip(),
                           tuple(value * 1e-12 for value in positive_values(entry, "slews_ps", where)),
                           tuple(value * 1e-15 for value in positive_values(entry, "loads_ff", where))))
    return found


# ------------------------------------------------------------------------------------------
# Gate-level netlist and OpenSTA
# ------------------------------------------------------------------------------------------

def verilog(library: Library, chains: list[Chain]) -> str:
    ports = [port for chain in chains for port in (chain.net(0), chain.net(len(chain.stages)))]
    lines = [f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {chain.net(0)};" for chain in chains]
    lines += [f"  output {chain.net(len(chain.stages))};" for chain in chains]
    for chain in chains:
        wires = [chain.net(k) for k in range(1, len(chain.stages))]
        if wires:
            lines.append(f"  wire {', '.join(wires)};")

    for chain in chains:
        for name, stage, net_in, net_out in chain.instances():
            cell = library.cells[stage.cell]
            pins = []
            for pin in cell.inputs:
                if pin == stage.pin:
                    pins.append(f".{pin}({chain.net(net_in)})")
                else:
                    pins.append(f".{pin}(1'b{stage.state[pin]})")
            target = "" if net_out is None else chain.net(net_out)
            pins.append(f".{cell.output}({target})")
            lines.append(f"  {stage.cell} {name} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_script(liberty: Path, netlist: Path, chains: list[Chain], slews, loads) -> str:
    names = " ".join(chain.name for chain in chains)
    slew_text = " ".join(f"{slew * 1e12:.6g}" for slew in slews)
    load_text = " ".join(f"{load * 1e15:.6g}" for load in loads)
    return (f"source {{{PROCEDURES}}}\n"
            f"irna_paths_read {{{liberty.resolve()}}} {{{netlist.resolve()}}} {TOP}\n"
            f"irna_paths_report {{{names}}} {{{slew_text}}} {{{load_text}}} {STA_DIGITS}\n")


def key(chain: str, slew_ps: float, load_ff: float, edge: str) -> tuple:
    return (chain, round(slew_ps, 6), round(load_ff, 6), edge)


@dataclass
class Point:
    cap: float | None
    slew: float | None
    delay: float
    time: float
    edge: str
    description: str


@dataclass
class StaPath:
    chain: str
    slew_ps: float
    load_ff: float
    edge: str
    points: list[Point]
    arrival: float

    @property
    def delay(self) -> float:
        """Input port to output port, in seconds."""
        start = next((point.time for point in self.points if point.description.endswith("(in)")), None)
        if start is None:
            raise PathsError(f"{self.chain} {self.edge}: report has no input port line")
        return (self.arrival - start) * 1e-12


MARKER  = re.compile(r"^irna-path chain=(\S+) slew_ps=(\S+) load_ff=(\S+) edge=(rise|fall)$")
DONE    = "irna-paths-done"
NUMBER  = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ROW     = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([v^])\s+(\S.*?)\s*$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
HEADER  = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
PLAIN   = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): .+$|^-+$|^\(Path is unconstrained\)$")
UNITS   = re.compile(r"^\s*(time|capacitance|resistance|voltage|current|power|distance) \S+\s*$")


def parse_path(lines: list[tuple[int, str]], meta: tuple, origin: str) -> StaPath:
    chain, slew_ps, load_ff, edge = meta
    where = f"{origin}: {chain} slew {slew_ps} ps load {load_ff} fF {edge}"
    points: list[Point] = []
    arrival = None
    header = False
    for number, line in lines:
        stripped = line.strip()
        if not stripped or PLAIN.match(stripped):
            continue
        if stripped.startswith("No paths found"):
            raise PathsError(f"{where}: OpenSTA found no path")
        if HEADER.match(line):
            header = True
            continue
        row = ROW.match(line)
        if row and header and arrival is None:
            values = [float(word) for word in row.group(1).split()]
            if not 2 <= len(values) <= 4:
                raise PathsError(f"{where}: line {number} has {len(values)} numbers: {stripped!r}")
            values = [None] * (4 - len(values)) + values
            points.append(Point(values[0], values[1], values[2], values[3],
                                SYMBOLS[row.group(2)], row.group(3)))
            continue
        match = ARRIVAL.match(line)
        if match and header and arrival is None:
            arrival = float(match.group(1))
            continue
        raise PathsError(f"{where}: unparsed report line {number}: {stripped!r}")

    if not header or not points or arrival is None:
        raise PathsError(f"{where}: report lacks the path table or its data arrival time")
    if abs(points[-1].time - arrival) > 10 ** -STA_DIGITS:
        raise PathsError(f"{where}: arrival {arrival} differs from the last point {points[-1].time}")
    return StaPath(chain, float(slew_ps), float(load_ff), edge, points, arrival)


def parse_report(log: str, origin: str) -> dict[tuple, StaPath]:
    lines = log.splitlines()
    for number, line in enumerate(lines, 1):
        lowered = line.lower()
        if "warning" in lowered or "error" in lowered:
            raise PathsError(f"{origin}: OpenSTA line {number}: {line.strip()}")

    units = dict(line.split() for line in lines if UNITS.match(line))
    if units.get("time") != "1ps" or units.get("capacitance") != "1fF":
        raise PathsError(f"{origin}: OpenSTA units are time {units.get('time')}, capacitance "
                         f"{units.get('capacitance')}, not 1ps and 1fF")
    if DONE not in (line.strip() for line in lines):
        raise PathsError(f"{origin}: closing marker '{DONE}' missing")

    paths: dict[tuple, StaPath] = {}
    meta = None
    block: list[tuple[int, str]] = []
    for number, line in enumerate(lines, 1):
        match = MARKER.match(line.strip())
        if match or line.strip() == DONE:
            if meta:
                found = parse_path(block, meta, origin)
                paths[key(found.chain, found.slew_ps, found.load_ff, found.edge)] = found
            meta = match.groups() if match else None
            block = []
        elif meta:
            block.append((number, line))
        if line.strip() == DONE:
            break
    if not paths:
        raise PathsError(f"{origin}: no path report found")
    return paths


def net_cap(library: Library, chain: Chain, k: int, edge: str, load_ff: float) -> float:
    """Capacitance on net k, in fF, as the Liberty pin capacitances make it."""
    total = load_ff if k == len(chain.stages) else 0.0
    receivers = ([chain.stages[k]] if k < len(chain.stages) else []) + chain.loads.get(k, [])
    for stage in receivers:
        total += library.cells[stage.cell].capacitance[stage.pin][edge] * 1e15
    return total


def check_path(library: Library, chain: Chain, found: StaPath) -> None:
    """The timed arcs, edges and net loads must be the ones the chain was built for."""
    edges = chain.net_edges(found.edge)
    last = len(chain.stages)
    expected = [("input external delay", edges[0], None),
                (f"{chain.net(0)} (in)", edges[0], net_cap(library, chain, 0, edges[0], found.load_ff))]
    for k, stage in enumerate(chain.stages):
        cell = library.cells[stage.cell]
        name = f"{chain.name}_u{k + 1}"
        expected.append((f"{name}/{stage.pin} ({stage.cell})", edges[k], None))
        expected.append((f"{name}/{cell.output} ({stage.cell})", edges[k + 1],
                         net_cap(library, chain, k + 1, edges[k + 1], found.load_ff)))
    expected.append((f"{chain.net(last)} (out)", edges[last], None))

    where = f"{chain.name} slew {found.slew_ps:g} ps load {found.load_ff:g} fF {found.edge}"
    got = [(point.description, point.edge) for point in found.points]
    if got != [(description, edge) for description, edge, _ in expected]:
        shown = ", ".join(f"{description} {edge}" for description, edge in got)
        raise PathsError(f"{where}: OpenSTA timed other arcs than intended: {shown}")
    for point, (description, _, cap) in zip(found.points, expected):
        if cap is None:
            continue
        if point.cap is None or abs(point.cap - cap) > CAP_TOLERANCE_FF:
            raise PathsError(f"{where}: {description} carries {point.cap} fF in OpenSTA, "
                             f"{cap:.4f} fF from the Liberty pin capacitances")


def run_sta(library: Library, chains: list[Chain], slews, loads, folder: Path) -> dict[tuple, StaPath]:
    if not shutil.which("sta"):
        raise PathsError("sta (OpenSTA) is not on PATH")
    if not PROCEDURES.is_file():
        raise PathsError(f"OpenSTA procedures not found: {PROCEDURES}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "paths.v"
    script = folder / "paths.tcl"
    netlist.write_text(verilog(library, chains))
    script.write_text(sta_script(library.path, netlist, chains, slews, loads))

    result = subprocess.run(["sta", "-no_init", "-exit", script.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "sta.log").write_text(log)
    origin = str(folder / "sta.log")
    if result.returncode != 0:
        raise PathsError(f"{origin}: sta exited {result.returncode}\n{log[-2000:]}")
    found = parse_report(log, origin)

    for chain in chains:
        for slew, load, edge in itertools.product(slews, loads, EDGES):
            index = key(chain.name, slew * 1e12, load * 1e15, edge)
            if index not in found:
                raise PathsError(f"{origin}: no report for {chain.name} slew {slew * 1e12:g} ps "
                                 f"load {load * 1e15:g} fF {edge}")
            check_path(library, chain, found[index])
    return found


# ------------------------------------------------------------------------------------------
# Transistor-level deck and ngspice
# ------------------------------------------------------------------------------------------

SCHEMA = spice.Schema({
    "irna-spice": {"tag": str, "start_mv": float, "middle_mv": float, "end_mv": float,
                   "first_ps": float, "second_ps": float},
    "irna-tran": {"tend_ps": float, "tstop_ps": float},
})


@dataclass
class Variant:
    chain: Chain
    slew: float
    load: float
    tag: str


def variants(chains: list[Chain], slews, loads) -> list[Variant]:
    return [Variant(chain, slew, load, f"{chain.name}s{i + 1}l{j + 1}")
            for chain in chains
            for i, slew in enumerate(slews)
            for j, load in enumerate(loads)]


@dataclass
class Timeline:
    rise: float
    fall: float
    stop: float


def timeline(library: Library, chains: list[Chain], slews, stages: int = 0) -> Timeline:
    """Input edges and stop time, with room for the longest chain or for stages, if more."""
    ramp = max(library.ramp(slew, edge) for slew in slews for edge in EDGES)
    window = ramp + STAGE_TIME * (max([stages] + [len(chain.stages) for chain in chains]) + 2)
    return Timeline(START, START + window, START + 2 * window)


def instance_line(name: str, ports: tuple[str, ...], cell: LibertyCell, stage: Stage,
                  net_in: str, net_out: str) -> str:
    nodes = []
    for port in ports:
        if port in ("VGND", "VNB"):
            nodes.append("vgnd")
        elif port in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif port == stage.pin:
            nodes.append(net_in)
        elif port == cell.output:
            nodes.append(net_out)
        else:
            nodes.append("vpwr" if stage.state[port] else "vgnd")
    return f"x{name} {' '.join(nodes)} {stage.cell}"


def spice_deck(library: Library, chains: list[Chain], netlists: dict[str, tuple[Path, tuple]],
               corner: kitmod.Corner, models: list[str], options: str, slews, loads,
               stages: int = 0) -> str:
    n = deck_number
    vdd = corner.vdd
    times = timeline(library, chains, slews, stages)
    lines = [f"* irna whole-path check, {len(chains)} chains at {corner.name}"]
    lines += models
    lines += [f".temp {n(corner.temp)}", f".option {options}"]
    lines += [f".include {path}" for path, _ in netlists.values()]
    lines += ["", "vvgnd vgnd 0 0", f"vvpwr vpwr 0 {n(vdd)}"]

    # Chain copies
    for variant in variants(chains, slews, loads):
        chain, tag = variant.chain, variant.tag
        rise = library.ramp(variant.slew, "rise")
        fall = library.ramp(variant.slew, "fall")
        lines += ["", f"* {tag}: {chain.describe()}; slew {variant.slew * 1e12:g} ps, "
                      f"load {variant.load * 1e15:g} fF"]
        ramp = [0, 0, times.rise, 0, times.rise + rise, vdd, times.fall, vdd, times.fall + fall, 0]
        lines.append(f"v{tag} {tag}_{chain.net(0)} 0 pwl({' '.join(n(value) for value in ramp)})")
        for name, stage, net_in, net_out in chain.instances():
            target = f"{tag}_{name}_y" if net_out is None else f"{tag}_{chain.net(net_out)}"
            lines.append(instance_line(f"{tag}_{name}", netlists[stage.cell][1],
                                       library.cells[stage.cell], stage,
                                       f"{tag}_{chain.net(net_in)}", target))
        lines.append(f"c{tag} {tag}_{chain.net(len(chain.stages))} 0 {n(variant.load)}")

    # Measurements
    lines += ["", ".control", f"tran {n(TSTEP)} {n(times.stop)}"]
    for variant in variants(chains, slews, loads):
        chain, tag = variant.chain, variant.tag
        first = "fall" if chain.inverting else "rise"
        source = f"v({tag}_{chain.net(0)})"
        sink = f"v({tag}_{chain.net(len(chain.stages))})"
        input_rise = vdd * library.level("input", "rise")
        input_fall = vdd * library.level("input", "fall")
        output_first = vdd * library.level("output", first)
        output_second = vdd * library.level("output", flip(first))
        lines += [
            f"meas tran {tag}_v0 find {sink} at={n(times.rise)}",
            f"meas tran {tag}_v1 find {sink} at={n(times.fall)}",
            f"meas tran {tag}_v2 find {sink} at={n(times.stop)}",
            f"meas tran {tag}_d1 trig {source} val={n(input_rise)} rise=1 "
            f"targ {sink} val={n(output_first)} td={n(times.rise)} {first}=1",
            f"meas tran {tag}_d2 trig {source} val={n(input_fall)} fall=1 "
            f"targ {sink} val={n(output_second)} td={n(times.fall)} {flip(first)}=1",
            f"let {tag}_s0 = {tag}_v0 * 1000",
            f"let {tag}_s1 = {tag}_v1 * 1000",
            f"let {tag}_s2 = {tag}_v2 * 1000",
            f"let {tag}_p1 = {tag}_d1 * 1e12",
            f"let {tag}_p2 = {tag}_d2 * 1e12",
            f"echo irna-spice tag={tag} start_mv=$&{tag}_s0 middle_mv=$&{tag}_s1 "
            f"end_mv=$&{tag}_s2 first_ps=$&{tag}_p1 second_ps=$&{tag}_p2 >> {spice.RESULTS}",
        ]
    lines += ["let tend = time[length(time) - 1] * 1e12",
              f"echo irna-tran tend_ps=$&tend tstop_ps={n(times.stop * 1e12)} >> {spice.RESULTS}",
              f"echo {spice.DONE} >> {spice.RESULTS}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_spice(deck: str, folder: Path, binary: str = "ngspice") -> list[spice.Record]:
    runner = spice.Runner(folder=folder, binary=binary, use_cache=False)
    return runner.run(deck, [], SCHEMA, "whole-path check")


def spice_delays(records: list[spice.Record], chains: list[Chain], slews, loads,
                 vdd: float) -> dict[tuple, float]:
    """Delay by (chain, slew, load, output edge), after checking each output's levels."""
    by_tag = {record["tag"]: record for record in records if record.tag == "irna-spice"}
    delays = {}
    for variant in variants(chains, slews, loads):
        record = by_tag.get(variant.tag)
        if record is None:
            raise PathsError(f"ngspice gave no result for {variant.tag}")
        idle = variant.chain.output_level(0)
        for name, level, moment in (("start_mv", idle, "before the rising input"),
                                    ("middle_mv", 1 - idle, "before the falling input"),
                                    ("end_mv", idle, "at the end")):
            volts = record[name] / 1000
            if abs(volts - level * vdd) > RAIL_SHARE * vdd:
                raise PathsError(f"{variant.tag}: output is {volts:.3f} V {moment}, "
                                 f"not within {RAIL_SHARE:.0%} of {level * vdd:g} V")
        first = "fall" if variant.chain.inverting else "rise"
        slew_ps, load_ff = variant.slew * 1e12, variant.load * 1e15
        delays[key(variant.chain.name, slew_ps, load_ff, first)] = record["first_ps"] * 1e-12
        delays[key(variant.chain.name, slew_ps, load_ff, flip(first))] = record["second_ps"] * 1e-12
    return delays


# ------------------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------------------

@dataclass
class Row:
    chain: str
    edge: str
    slew: float
    load: float
    sta: float
    spice: float

    @property
    def error_pct(self) -> float:
        return error_pct(self.sta, self.spice)

    @property
    def misses(self) -> bool:
        return misses(self.error_pct)


def error_pct(sta: float, reference: float) -> float:
    if not (math.isfinite(sta) and math.isfinite(reference)) or reference <= 0:
        raise PathsError(f"cannot compare STA {sta} s with SPICE {reference} s")
    return 100 * (sta - reference) / reference


def misses(error: float) -> bool:
    return abs(error) > BOUND_PCT


def worst(rows: list[Row]) -> Row:
    if not rows:
        raise PathsError("no path delay to compare")
    return max(rows, key=lambda row: abs(row.error_pct))


def table(rows: list[Row]) -> list[str]:
    width = max([6] + [len(row.chain) + 2 for row in rows])
    lines = [f"{'path':<{width}}{'edge':<6}{'slew_ps':>9}{'load_ff':>9}{'sta_ps':>11}{'spice_ps':>11}"
             f"{'error_pct':>11}"]
    for row in rows:
        mark = "  miss" if row.misses else ""
        lines.append(f"{row.chain:<{width}}{row.edge:<6}{row.slew * 1e12:>9.1f}{row.load * 1e15:>9.1f}"
                     f"{row.sta * 1e12:>11.2f}{row.spice * 1e12:>11.2f}{row.error_pct:>+11.2f}{mark}")
    return lines


def write_csv(rows: list[Row], chains: list[Chain], path: Path) -> None:
    """One line per delay, with the stages (cell.pin) that the path runs through."""
    stages = {chain.name: " ".join(f"{stage.cell}.{stage.pin}" for stage in chain.stages)
              for chain in chains}
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["path", "edge", "slew_ps", "load_ff", "sta_ps", "spice_ps", "error_pct",
                         "status", "stages"])
        for row in rows:
            writer.writerow([row.chain, row.edge, f"{row.slew * 1e12:g}", f"{row.load * 1e15:g}",
                             f"{row.sta * 1e12:.4f}", f"{row.spice * 1e12:.4f}",
                             f"{row.error_pct:.3f}", "miss" if row.misses else "met",
                             stages[row.chain]])


# ------------------------------------------------------------------------------------------
# Whole check
# ------------------------------------------------------------------------------------------

def chain_cells(config: configmod.Config, library: Library) -> tuple[list[str], list[str]]:
    cells, notes = [], []
    for name in config.cells:
        if name in library.cells:
            cells.append(name)
        elif name in library.skipped:
            notes.append(f"{name} is not used: {library.skipped[name]}")
        else:
            notes.append(f"{name} is not in {library.path.name}")
    if not cells:
        raise PathsError(f"{library.path}: holds none of the configured cells")
    return cells, notes


def read_netlists(library: Library, cells: list[str], folder: Path) -> dict[str, tuple[Path, tuple]]:
    netlists = {}
    for name in cells:
        path = (folder / f"{name}.spice").resolve()
        if not path.is_file():
            raise PathsError(f"{name}: transistor netlist not found: {path}")
        content = path.read_text()
        try:
            body = netlistmod.subckt(content, name, str(path))
        except netlistmod.NetlistError as error:
            raise PathsError(str(error)) from None
        ports = netlistmod.ports_of(body, name)
        cell = library.cells[name]
        signals = set(ports) - set(netlistmod.SUPPLY_PINS)
        missing = [pin for pin in netlistmod.SUPPLY_PINS if pin not in ports]
        if missing or signals != set(cell.inputs + [cell.output]):
            raise PathsError(f"{path}: ports {' '.join(ports)} do not match the Liberty pins "
                             f"{' '.join(cell.inputs + [cell.output])} and supplies")
        netlists[name] = (path, ports)
    return netlists


def timed_rows(library: Library, chains: list[Chain], slews, loads, netlists: dict,
               corner, models: list[str], options: str, folder: Path) -> list[Row]:
    """OpenSTA and one ngspice run of the chains at the given input transitions and loads."""
    found = run_sta(library, chains, slews, loads, folder)
    deck = spice_deck(library, chains, netlists, corner, models, options, slews, loads)
    measured = spice_delays(run_spice(deck, folder / "run"), chains, slews, loads, corner.vdd)
    rows = []
    for chain in chains:
        for slew, load, edge in itertools.product(slews, loads, EDGES):
            index = key(chain.name, slew * 1e12, load * 1e15, edge)
            rows.append(Row(chain.name, edge, slew, load, found[index].delay, measured[index]))
    return rows


def prove(config: configmod.Config, corner_name: str, build: Path, fixed_path: Path | None = None
          ) -> tuple[list[Chain], list[Row], list[str], dict[str, list[str]]]:
    corner = kitmod.corner(corner_name)
    if corner_name not in config.corner_names():
        raise PathsError(f"{config.path}: no corner '{corner_name}'")
    kit = config.kit()
    liberty = build / "lib" / corner_name / f"irna_{kit.library}__{corner_name}.lib"
    library = read_liberty(liberty)
    if library.nom_voltage is not None and abs(library.nom_voltage - corner.vdd) > 1e-6:
        raise PathsError(f"{liberty}: nom_voltage {library.nom_voltage} V, corner {corner_name} "
                         f"is {corner.vdd} V")

    cells, notes = chain_cells(config, library)
    if fixed_path is not None:
        # A garbled file fails before any simulation; its stages take their states below
        read_fixed(fixed_path, library, cells)
    netlists = read_netlists(library, cells, build / "netlists")
    folder = build / "paths"
    models = kit.model_lines(corner)
    states = slowest_states(library, cells, netlists, corner, models,
                            config.spice_options, folder / "states")
    for (cell, pin), state in sorted(states.items()):
        notes.append(f"{short(cell)}.{pin} runs in state {cellmod.state_name(state)}, the slowest "
                     f"of {len(library.cells[cell].logic.sensitising(pin))} in one-stage runs")
    chains = build_chains(library, cells, states)
    fixed = read_fixed(fixed_path, library, cells, states) if fixed_path is not None else []
    check_arcs(library, chains + [item.chain for item in fixed])
    arcs = non_unate_arcs(library, chains + [item.chain for item in fixed])

    rows = timed_rows(library, chains, SLEWS, LOADS, netlists, corner, models,
                      config.spice_options, folder)
    for item in fixed:
        notes.append(f"{item.chain.name}: {item.about}")
        rows += timed_rows(library, [item.chain], item.slews, item.loads, netlists, corner,
                           models, config.spice_options, folder / "fixed" / item.chain.name)
    chains += [item.chain for item in fixed]
    write_csv(rows, chains, folder / "paths.csv")
    return chains, rows, notes, arcs


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.prove.paths",
                                     description="Chain delays from OpenSTA on the irna Liberty "
                                                 "against ngspice on the transistor netlists.")
    parser.add_argument("config", help="signoff configuration, e.g. signoff/irna-ci.toml")
    parser.add_argument("--corner", help="corner name (default: the configuration's first)")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--fixed", type=Path,
                        help="file of paths timed besides the generated chains, each at its own "
                             "input transitions and loads (signoff/paths.toml)")
    args = parser.parse_args(argv)

    try:
        config = configmod.load(args.config)
        corner_name = args.corner or config.corner_names()[0]
        build = Path(args.build)
        if not build.is_absolute():
            build = config.root / build
        fixed = args.fixed
        if fixed is not None and not fixed.is_absolute():
            fixed = config.root / fixed
        chains, rows, notes, arcs = prove(config, corner_name, build, fixed)
    except (PathsError, configmod.ConfigError, kitmod.KitError, spice.SpiceError) as error:
        print(f"paths: cannot run: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("paths: cannot run: the check crashed", file=sys.stderr)
        return 2

    for note in notes:
        print(f"paths: {note}")
    for chain in chains:
        print(chain.describe())
    shown = ", ".join(f"{label} in {' '.join(names)}" for label, names in arcs.items())
    print(f"paths: non-unate arcs timed: {shown or 'none'}")
    print()
    print("\n".join(table(rows)))
    print()
    failed = [row for row in rows if row.misses]
    print(f"{len(rows)} delays on {len(chains)} paths, {len(failed)} beyond {BOUND_PCT:g}%; "
          f"table in {build / 'paths' / 'paths.csv'}")
    print(f"paths_worst_error_pct = {abs(worst(rows).error_pct):.3f}")
    print(f"paths = {len(chains)}")
    print(f"non_unate_arcs = {len(arcs)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
