# ------------------------------------------------------------------------------------------
# receiver_check.py - receiver model tables against a second simulation
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from irna.liberty.header import LibertyError
from irna.liberty.receivers import read_models
from irna.netlist import NetlistError, subckt
from irna.prove.bench import (BenchError, bench_environment, bench_runner, number_field,
                              render, session)
from irna.receiver.tables import Model, Table, node_names, source_names
from irna.receiver.topology import (RAILS, OutsideAxes, ReceiverError, Segment, Topology,
                                    elements_of, topology)

# The checks run at this relative tolerance, tighter than irna's 1e-3, as the stage decks do
RELTOL = 1e-4

# Currents
CURRENT_SHARE = 1e-3
CURRENT_FLOOR = 1e-9
AXIS_SHARE = 0.4

# Capacitances
CAPACITANCE_PCT = 2.0
KINDS = ("self", "node", "pin")
LEAST_POINTS = 3

# Triangle of +-20 mV about the point, 10 ns for each sweep from one end to the other, so
# the ramp moves at 4 V/us and 1 fF draws 4 nA
RAMP_SPAN = 20e-3
RAMP_TIME = 10e-9
HOLD = 1e-9
RAMP_STEPS = 200
SLOPE = 2 * RAMP_SPAN / RAMP_TIME
RISING = HOLD + RAMP_TIME
FALLING = HOLD + 2 * RAMP_TIME
STOP = HOLD + 3 * RAMP_TIME

# Ramp points are taken from a 0.1 V lattice, which lies on the measured capacitance grid,
# where the capacitance is at least a quarter of the table's greatest, so that 2% is judged
# on a value well clear of a zero crossing.
LATTICE = 0.1
VALUE_SHARE = 0.25
PICKS = (1 / 6, 1 / 2, 5 / 6)

# The conduction current at the point may be up to 1000 times the capacitive current. With
# every terminal held it is the same on both ramps and cancels: on the receiver models of
# run 20261221T002528Z-ff3a5ce-dirty a 10 ns sweep stayed within 0.02% of a 100 ps one below
# 10 times and within 0.27% below 1000 times, and missed by up to 4% beyond 10^4 times. A
# channel couples its two ends only while it conducts, so a rule of a tenth would leave no
# point of node-to-node coupling.
CONDUCTION_RATIO = 1000

# Each terminal of the segment must stay two spans from the other and from the bulk rails,
# where dq/dv steps and a ramp across reads the mean of the two sides. Source and drain
# swap where the terminals meet, and the charge partition with them: on inv_1's pull-up at
# vin = 0.8 V the rising ramp read 1.03 fF and the falling one 0.48 fF. The kit's junction
# capacitance steps at zero bias: on nor3_2's pfet pair at B = 1.5 V it is 0.70 fF at 1.8 V
# and 0.51 fF at 1.801 V.
TERMINAL_GAP = 2 * RAMP_SPAN

# The ramped terminal must sit on the point at both readings; echo gives six digits
LEVEL_TOLERANCE = 1e-5


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------------------

def current_allowance(direct: float) -> float:
    return max(CURRENT_SHARE * abs(direct), CURRENT_FLOOR)


def current_ratio(table: float, direct: float) -> float:
    """Miss of the table over its allowance; at most 1 passes."""
    return abs(table - direct) / current_allowance(direct)


def ramp_capacitance(swing: float, slope: float) -> float:
    """dq/dv from the swing i_up - i_down of the current delivered into the node at the same
    voltage on the rising and falling ramps. The conduction current is the same on both and
    cancels."""
    if not slope > 0:
        raise CheckError(f"ramp slope {slope:g} V/s is not positive")
    return -swing / (2 * slope)


def capacitance_error_pct(table: float, direct: float) -> float:
    if direct == 0:
        raise CheckError("the ramp gives exactly 0 F, so no table value can be judged "
                         "against it")
    return 100 * abs(table - direct) / abs(direct)


def kind_of(node: str, variable: str) -> str:
    if variable == "vin":
        return "pin"
    return "self" if variable == node else "node"


# ------------------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------------------

@dataclass
class CurrentCheck:
    model: str
    segment: str
    node: str
    place: str
    point: dict[str, float]
    table: float
    direct: float | None = None

    @property
    def ratio(self) -> float:
        if self.direct is None:
            raise CheckError(f"{self.model} {self.segment} current {self.node} "
                             f"({self.place}) was not simulated")
        return current_ratio(self.table, self.direct)


@dataclass
class RampCheck:
    model: str
    segment: str
    node: str
    variable: str
    point: dict[str, float]
    table: float
    swing: float | None = None
    conduction: float | None = None

    @property
    def kind(self) -> str:
        return kind_of(self.node, self.variable)

    @property
    def direct(self) -> float:
        if self.swing is None:
            raise CheckError(f"{self.model} {self.segment} capacitance {self.node} "
                             f"{self.variable} was not simulated")
        return ramp_capacitance(self.swing, SLOPE)

    @property
    def conduction_ratio(self) -> float:
        """Conduction current at the point over the capacitive current."""
        return abs(self.conduction) / abs(self.direct * SLOPE)

    @property
    def error_pct(self) -> float:
        return capacitance_error_pct(self.table, self.direct)


def worst_current(checks: list[CurrentCheck]) -> CurrentCheck:
    if not checks:
        raise CheckError("no current was checked")
    return max(checks, key=lambda check: check.ratio)


def worst_ramp(checks: list[RampCheck]) -> RampCheck:
    if not checks:
        raise CheckError("no capacitance was checked")
    return max(checks, key=lambda check: check.error_pct)


def least_points(counts: dict[str, dict[str, int]]) -> int:
    """Fewest ramp points of any kind present in any model; counts[model][kind]."""
    found = [count for kinds in counts.values() for count in kinds.values()]
    if not found:
        raise CheckError("no model holds a capacitance table")
    return min(found)


# ------------------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------------------

def off_grid_point(table: Table) -> dict[str, float]:
    """Midpoint, on each axis, of the stored interval holding 40% of the axis."""
    point = {}
    for name, axis in zip(table.variables, table.axes):
        target = axis[0] + AXIS_SHARE * (axis[-1] - axis[0])
        low = min(int(np.searchsorted(axis, target, side="right")) - 1, len(axis) - 2)
        point[name] = float((axis[low] + axis[low + 1]) / 2)
    return point


def grid_point(table: Table) -> dict[str, float]:
    """Stored point nearest 40% of each axis."""
    point = {}
    for name, axis in zip(table.variables, table.axes):
        target = axis[0] + AXIS_SHARE * (axis[-1] - axis[0])
        point[name] = float(axis[int(np.argmin(np.abs(axis - target)))])
    return point


def lattice(axis: np.ndarray) -> list[float]:
    first = math.ceil(round(axis[0] / LATTICE, 6))
    last = math.floor(round(axis[-1] / LATTICE, 6))
    return [round(index * LATTICE, 9) for index in range(first, last + 1)]


def terminal_level(node: str, point: dict[str, float], vdd: float) -> float:
    if node in point:
        return point[node]
    if node not in RAILS:
        raise CheckError(f"segment terminal {node} is neither a node of the table nor a rail")
    return vdd if RAILS[node] == "vpwr" else 0.0


def clear_of_steps(point: dict[str, float], terminals: tuple[str, str], bulks: list[float],
                   vdd: float) -> bool:
    """Whether every terminal that the point sets lies two spans from the other terminal
    and from each bulk level."""
    levels = [terminal_level(node, point, vdd) for node in terminals]
    for index, node in enumerate(terminals):
        if node not in point:
            continue
        steps = [levels[1 - index]] + list(bulks)
        if any(abs(levels[index] - step) < TERMINAL_GAP for step in steps):
            return False
    return True


def ramp_points(capacitance: Table, current: Table, terminals: tuple[str, str],
                bulks: list[float], vdd: float) -> list[dict[str, float]]:
    """Up to three lattice points, spread over the accepted ones in lattice order, where the
    value, step and conduction rules hold."""
    greatest = float(np.abs(capacitance.values).max())
    accepted = []
    for values in itertools.product(*(lattice(axis) for axis in capacitance.axes)):
        point = dict(zip(capacitance.variables, values))
        if not clear_of_steps(point, terminals, bulks, vdd):
            continue
        value = capacitance(point)
        if abs(value) < VALUE_SHARE * greatest:
            continue
        try:
            conduction = current(point)
        except OutsideAxes:
            continue
        if abs(conduction) <= CONDUCTION_RATIO * abs(value) * SLOPE:
            accepted.append(point)
    if not accepted:
        return []
    picks = sorted({round(share * (len(accepted) - 1)) for share in PICKS})
    return [accepted[index] for index in picks]


# ------------------------------------------------------------------------------------------
# Segments from the netlist
# ------------------------------------------------------------------------------------------

def segments_of(model: Model, subckt_text: str) -> tuple[Topology, dict[str, Segment]]:
    """The netlist's segments of the model's pin and state, each matched to the model's
    segment of the same name by its devices and terminals."""
    try:
        devices, capacitors = elements_of(subckt_text, model.cell)
        shape = topology(devices, model.cell, model.pin, model.state, model.output, capacitors)
    except ReceiverError as error:
        raise CheckError(f"{model.key}: {error}") from None
    found = {segment.name: segment for segment in shape.segments}
    written = {segment.name for segment in model.segments}
    if set(found) != written:
        raise CheckError(f"{model.key}: the netlist gives segments {sorted(found)}, the model "
                         f"{sorted(written)}")
    for stored in model.segments:
        segment = found[stored.name]
        names = sorted(device.name for device in segment.devices)
        if names != sorted(stored.devices) or tuple(segment.terminals) != stored.terminals \
                or segment.gated != stored.gated:
            raise CheckError(f"{model.key} segment {stored.name}: the model holds "
                             f"{sorted(stored.devices)} between {stored.terminals}, the "
                             f"netlist {names} between {segment.terminals}")
        tables = list(stored.currents.values()) + list(stored.capacitances.values())
        for table in tables:
            if table.variables != segment.variables:
                raise CheckError(f"{model.key} segment {stored.name}: a table over "
                                 f"{table.variables}, the segment's variables are "
                                 f"{segment.variables}")
    return shape, found


def bulk_levels(segment: Segment, vdd: float) -> list[float]:
    levels = set()
    for device in segment.devices:
        if device.bulk not in RAILS:
            raise CheckError(f"{device.name}: bulk {device.bulk} is not a rail")
        levels.add(vdd if RAILS[device.bulk] == "vpwr" else 0.0)
    return sorted(levels)


def plan(model: Model, segments: dict[str, Segment]) -> tuple[list[CurrentCheck],
                                                                list[RampCheck], list[str]]:
    """Current checks, ramp checks and the capacitance tables that got no point."""
    currents, ramps, unchecked = [], [], []
    for segment in model.segments:
        bulks = bulk_levels(segments[segment.name], model.vdd)
        for node, table in segment.currents.items():
            for place, point in (("off_grid", off_grid_point(table)),
                                 ("grid", grid_point(table))):
                currents.append(CurrentCheck(model.key, segment.name, node, place, point,
                                             table(point)))
        for (node, variable), table in segment.capacitances.items():
            points = ramp_points(table, segment.currents[node], segment.terminals, bulks,
                                 model.vdd)
            if not points:
                unchecked.append(f"{model.key} {segment.name} C({node}, {variable})")
            for point in points:
                ramps.append(RampCheck(model.key, segment.name, node, variable, point,
                                       table(point)))
    return currents, ramps, unchecked


# ------------------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------------------

def triangle() -> list[str]:
    """Unit triangle: hold, down to -1, up through 0 to +1, down through 0 to -1, back to 0.
    The zero crossings are corners of their own so that a time point falls on each."""
    corners = [(0.0, 0.0), (HOLD, 0.0), (HOLD + RAMP_TIME / 2, -1.0), (HOLD + RAMP_TIME, 0.0),
               (HOLD + 1.5 * RAMP_TIME, 1.0), (HOLD + 2 * RAMP_TIME, 0.0),
               (HOLD + 2.5 * RAMP_TIME, -1.0), (HOLD + 3 * RAMP_TIME, 0.0)]
    return [f"{time:.9g} {value:g}" for time, value in corners]


def levels(segment: Segment, point: dict[str, float]) -> list[tuple[str, float]]:
    names = source_names(segment, f"_{segment.name}")
    return [(names[variable], point[variable]) for variable in segment.variables]


def deck(model: Model, shape: Topology, segments: dict[str, Segment],
         currents: list[CurrentCheck], ramps: list[RampCheck], header: Path,
         results: str) -> str:
    copies = []
    for segment in segments.values():
        suffix = f"_{segment.name}"
        names = node_names(segment, shape, suffix)
        copies.append({"name": segment.name,
                       "sources": list(source_names(segment, suffix).values()),
                       "devices": [device.line(names, suffix) for device in segment.devices]})
    current_tasks = []
    for index, check in enumerate(currents):
        segment = segments[check.segment]
        names = source_names(segment, f"_{segment.name}")
        current_tasks.append({"index": index, "levels": levels(segment, check.point),
                              "probe": names[check.node]})
    ramp_tasks = []
    for index, check in enumerate(ramps):
        segment = segments[check.segment]
        names = source_names(segment, f"_{segment.name}")
        ramp_tasks.append({"index": index, "levels": levels(segment, check.point),
                           "probe": names[check.node], "ramped": names[check.variable]})
    return render_deck(model.key, header, model.vdd, copies, current_tasks, ramp_tasks,
                       results)


def render_deck(key: str, header: Path, vdd: float, copies: list[dict],
                currents: list[dict], ramps: list[dict], results: str) -> str:
    try:
        return render("receiver_check.sp.j2", key=key, header=header, reltol=RELTOL, vdd=vdd,
                      triangle=triangle(), segments=copies, currents=currents, ramps=ramps,
                      span=RAMP_SPAN, step=RAMP_TIME / RAMP_STEPS, stop=STOP, rising=RISING,
                      falling=FALLING, results=results)
    except BenchError as error:
        raise CheckError(str(error)) from None


def number(fields: dict, key: str, origin: str) -> float:
    try:
        return number_field(fields, key, origin)
    except BenchError as error:
        raise CheckError(str(error)) from None


def index_of(fields: dict, count: int, seen: set, tag: str, origin: str) -> int:
    try:
        index = int(fields.get("index", ""))
    except ValueError:
        raise CheckError(f"{origin}: {tag} line with index {fields.get('index')!r}") from None
    if not 0 <= index < count or (tag, index) in seen:
        raise CheckError(f"{origin}: {tag} index {index} is unknown or given twice")
    seen.add((tag, index))
    return index


def apply_records(records: list[tuple[str, dict]], currents: list[CurrentCheck],
                  ramps: list[RampCheck], origin: str) -> None:
    """Stores the session's results in the checks; every check must have exactly one."""
    seen = set()
    for tag, fields in records:
        if tag == "current":
            check = currents[index_of(fields, len(currents), seen, tag, origin)]
            check.direct = number(fields, "amps", origin)
        elif tag == "ramp":
            check = ramps[index_of(fields, len(ramps), seen, tag, origin)]
            where = f"{origin}: ramp {check.segment} C({check.node}, {check.variable})"
            level = check.point[check.variable]
            for key in ("v_up", "v_down"):
                if abs(number(fields, key, origin) - level) > LEVEL_TOLERANCE:
                    raise CheckError(f"{where}: {key} is {fields[key]} V, not the point's "
                                     f"{level:g} V")
            end = number(fields, "tend", origin)
            if end < STOP * (1 - 1e-5):
                raise CheckError(f"{where}: stopped at {end:g} s of {STOP:g} s")
            check.swing = number(fields, "swing", origin)
            check.conduction = number(fields, "conduction", origin)
        else:
            raise CheckError(f"{origin}: unexpected result line '{tag}'")
    missing = len(currents) + len(ramps) - len(seen)
    if missing:
        raise CheckError(f"{origin}: {missing} checks have no result")


def stem_of(model: Model) -> str:
    state = "".join(f"{pin}{level}" for pin, level in sorted(model.state.items())) or "none"
    return f"receiver_{model.pin}_{state}"


# ------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------

@dataclass
class Result:
    currents: list[CurrentCheck] = field(default_factory=list)
    ramps: list[RampCheck] = field(default_factory=list)
    unchecked: list[str] = field(default_factory=list)
    counts: dict[str, dict[str, int]] = field(default_factory=dict)

    @property
    def figures(self) -> dict:
        return {"models": len(self.counts),
                "current_points": len(self.currents),
                "current_ratio": worst_current(self.currents).ratio,
                "current_grid_ratio": worst_current([check for check in self.currents
                                                     if check.place == "grid"]).ratio,
                "capacitance_points": least_points(self.counts),
                "capacitance_checked": len(self.ramps),
                "capacitance_worst_pct": worst_ramp(self.ramps).error_pct,
                "capacitance_unchecked": len(self.unchecked)}


def cell_models(models_path: Path, cell: str) -> list[Model]:
    try:
        models = read_models(models_path)
    except (LibertyError, ReceiverError) as error:
        raise CheckError(str(error)) from None
    own = [model for key, model in sorted(models.items()) if model.cell == cell]
    if not own:
        raise CheckError(f"{models_path} holds no receiver model of {cell}")
    return own


def check_cell(models_path: Path, cell: str, folder: Path, header: Path, netlist: Path,
               vdd: float) -> Result:
    if not header.is_file():
        raise CheckError(f"SPICE header not found: {header}")
    if not netlist.is_file():
        raise CheckError(f"netlist not found: {netlist}")
    try:
        subckt_text = subckt(netlist.read_text(), cell, str(netlist))
    except NetlistError as error:
        raise CheckError(str(error)) from None

    result = Result()
    runner = bench_runner(folder)
    for model in cell_models(models_path, cell):
        if abs(model.vdd - vdd) > 1e-9:
            raise CheckError(f"{model.key}: tables measured at {model.vdd:g} V, the bench "
                             f"runs at {vdd:g} V")
        shape, segments = segments_of(model, subckt_text)
        currents, ramps, unchecked = plan(model, segments)
        stem = stem_of(model)
        text = deck(model, shape, segments, currents, ramps, header.resolve(), f"{stem}.txt")
        try:
            records = session(runner, stem, text)
        except BenchError as error:
            raise CheckError(str(error)) from None
        apply_records(records, currents, ramps, str(folder / f"{stem}.txt"))

        present = {kind_of(node, variable) for segment in model.segments
                   for node, variable in segment.capacitances}
        result.counts[model.key] = {kind: sum(check.kind == kind for check in ramps)
                                    for kind in KINDS if kind in present}
        result.currents += currents
        result.ramps += ramps
        result.unchecked += unchecked
    return result


def point_text(point: dict[str, float]) -> str:
    return " ".join(f"{name}={value:.6g}" for name, value in point.items())


def write_table(folder: Path, result: Result) -> None:
    with (folder / "receiver_check.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["model", "segment", "check", "node", "variable", "point", "table",
                         "direct", "figure", "limit", "conduction_ratio"])
        for check in result.currents:
            writer.writerow([check.model, check.segment, f"current_{check.place}", check.node,
                             "", point_text(check.point), f"{check.table:.7g}",
                             f"{check.direct:.7g}", f"{check.ratio:.4f}", 1, ""])
        for check in result.ramps:
            writer.writerow([check.model, check.segment, f"capacitance_{check.kind}",
                             check.node, check.variable, point_text(check.point),
                             f"{check.table:.7g}", f"{check.direct:.7g}",
                             f"{check.error_pct:.4f}", CAPACITANCE_PCT,
                             f"{check.conduction_ratio:.3g}"])


# ------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.prove.receiver_check",
                                     description="Check a cell's receiver model tables "
                                                 "against op points and charge ramps.")
    parser.add_argument("--models", required=True, type=Path,
                        help="companion file of receiver models")
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args(argv)

    try:
        try:
            folder, header, netlist, vdd = bench_environment()
        except BenchError as error:
            raise CheckError(str(error)) from None
        result = check_cell(arguments.models, arguments.cell, folder, header, netlist, vdd)
        figures = result.figures
        write_table(folder, result)
    except CheckError as error:
        print(f"receiver_check: {error}", file=sys.stderr)
        return 1

    worst = worst_current(result.currents)
    print(f"# worst current: {worst.model} {worst.segment} {worst.node} ({worst.place}) at "
          f"{point_text(worst.point)}: table {worst.table:.6g} A, op {worst.direct:.6g} A",
          file=sys.stderr)
    worst = worst_ramp(result.ramps)
    print(f"# worst capacitance: {worst.model} {worst.segment} C({worst.node}, "
          f"{worst.variable}) at {point_text(worst.point)}: table {worst.table:.6g} F, ramp "
          f"{worst.direct:.6g} F", file=sys.stderr)
    for key, kinds in result.counts.items():
        counts = ", ".join(f"{kind} {count}" for kind, count in kinds.items())
        short = [kind for kind, count in kinds.items() if count < LEAST_POINTS]
        note = f", fewer than {LEAST_POINTS} for {', '.join(short)}" if short else ""
        print(f"# {key}: ramp points {counts}{note}", file=sys.stderr)
    for name in result.unchecked:
        print(f"# no ramp point: {name}", file=sys.stderr)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
