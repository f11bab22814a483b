# ------------------------------------------------------------------------------------------
# nldm.py - delay, slew and pin capacitance tables
# ------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .context import Context
from .probe import geometric_axis, td_at
from .spice import Runner, Schema, render
from .table import Table2D

SLEW_MIN = 10e-12
SLEW_MAX = 1.5e-9
SLEW_POINTS = 7
START = 50e-12
RAMP_SHARE = 0.6
MAX_ROUNDS = 2
MAX_ADDED = 8
ARC_SHARE = 0.05
ARC_FLOOR = 2e-12
# Not a whole number of steps in a run, as in immunity.max_step
STEPS_PER_RUN = 1000

# Pin capacitance: the charge that the pin draws from the start of its input edge (Liberty
# NCX's opening capacitance threshold) until the cell's output crosses its delay threshold,
# over the voltage that the pin has moved by then, on the slowest ramp of the delay tables
CAP_OPEN = {"rise": 0.005, "fall": 0.995}
CAP_CLOSE = 0.5
CAP_SLEW = SLEW_MAX

SCHEMA = Schema({"irna-arc": {"run": float, "delay_ps": float, "slew_ps": float,
                              "charge_fc": float, "tend_ps": float, "tstop_ps": float}})
CAP_SCHEMA = Schema({"irna-cap": {"run": float, "charge_fc": float, "from_ps": float,
                                  "to_ps": float, "to_mv": float, "tend_ps": float,
                                  "tstop_ps": float}})

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class NldmError(Exception):
    pass


def arc_bound(value: float) -> float:
    return max(ARC_SHARE * value, ARC_FLOOR)


@dataclass(frozen=True)
class Measured:
    delay: float
    slew: float
    charge: float
    state: str


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------

def ramp(start: float, slew: float, level_from: float, level_to: float) -> list[str]:
    end = start + slew / RAMP_SHARE
    return [f"{value:.9g}" for value in (0, level_from, start, level_from, end, level_to,
                                         1, level_to)]


def make_run(ctx: Context, probe: dict, pin: str, state: str, out_edge: str, slew: float,
             load: float) -> dict:
    entry = probe["pins"][pin]
    values = entry["state_values"][state]
    output_low_at_0 = entry["output_low_at_0"][state]
    in_rises = (out_edge == "rise") == output_low_at_0
    pwl = {other: ramp(START, slew, ctx.vdd * value, ctx.vdd * value) for other, value in values.items()}
    pwl[pin] = ramp(START, slew, 0.0, ctx.vdd) if in_rises else ramp(START, slew, ctx.vdd, 0.0)

    settle = td_at(entry, probe["c_min"], probe["c_max"], load) + SLEW_MAX * load / probe["c_max"]
    tstop = START + slew / RAMP_SHARE + 4 * settle + 100e-12
    return {"pin": pin, "state": state, "pwl": pwl, "load": load, "tstop": tstop,
            "tstep": tstop / (STEPS_PER_RUN + 0.5), "in_edge": "rise" if in_rises else "fall",
            "out_edge": out_edge, "slew": slew}


def arc_groups(probe: dict, pin: str) -> dict[str, str]:
    """State -> the timing group that holds it: one group for a unate pin (""), and for a
    non-unate pin one per sense, as its states drive Y the same or the other way."""
    entry = probe["pins"][pin]
    if entry["sense"] != "non_unate":
        return {state: "" for state in entry["states"]}
    return {state: "positive_unate" if entry["output_low_at_0"][state] else "negative_unate"
            for state in entry["states"]}


def measure(ctx: Context, probe: dict, pin: str, wanted: list, runner: Runner,
            label: str) -> dict:
    """(group, edge, slew, load) -> the delay, slew and input charge of the slowest state of
    that timing group (see arc_groups)."""
    groups = arc_groups(probe, pin)
    runs = [make_run(ctx, probe, pin, state, edge, slew, load)
            for group, edge, slew, load in wanted for state, own in groups.items() if own == group]
    if not runs:
        return {}
    deck = render("nldm.sp.j2", **ctx.deck_values(runs=runs))
    records = runner.run(deck, ctx.includes(), SCHEMA, f"{ctx.cell} pin {pin} {label}",
                         {"irna-arc": len(runs)}, runner.part(label))
    if len(records) != len(runs):
        raise NldmError(f"{ctx.cell} pin {pin} {label}: {len(records)} of {len(runs)} runs")

    found: dict = {}
    for record in records:
        run = runs[int(record["run"])]
        delay, slew = record["delay_ps"] * 1e-12, record["slew_ps"] * 1e-12
        # A slow input ramp can give a negative 50% delay, which Liberty allows
        if slew <= 0:
            raise NldmError(f"{ctx.cell} pin {pin} state {run['state']}: output slew {slew:g}")
        key = (groups[run["state"]], run["out_edge"], run["slew"], run["load"])
        found.setdefault(key, []).append(Measured(delay, slew, record["charge_fc"] * 1e-15,
                                                  run["state"]))
    return {key: slowest(values) for key, values in found.items()}


def slowest(values: list[Measured]) -> Measured:
    return max(values, key=lambda item: item.delay)


# ------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------

def tables_of(points: dict, slews: list, loads: list, group: str, edge: str) -> dict[str, Table2D]:
    delay_name, slew_name = TABLES[edge]
    delays = [[points[(group, edge, s, c)].delay for c in loads] for s in slews]
    transitions = [[points[(group, edge, s, c)].slew for c in loads] for s in slews]
    return {delay_name: Table2D(slews, loads, delays), slew_name: Table2D(slews, loads, transitions)}


def midpoints(axis: list) -> list:
    return [(a + b) / 2 for a, b in zip(axis, axis[1:])]


def characterise_pin(ctx: Context, probe: dict, pin: str, runner: Runner) -> dict:
    slews = [float(value) for value in np.geomspace(SLEW_MIN, SLEW_MAX, SLEW_POINTS)]
    loads = geometric_axis(probe["c_min"], probe["c_max"])
    groups = sorted(set(arc_groups(probe, pin).values()))
    arcs = [(group, edge) for group in groups for edge in TABLES]
    points: dict = {}

    def fill(label: str):
        wanted = [(group, edge, s, c) for group, edge in arcs for s in slews for c in loads
                  if (group, edge, s, c) not in points]
        points.update(measure(ctx, probe, pin, wanted, runner, label))

    fill("grid")

    # Refinement: each table cell checked at its arithmetic middle
    added_slews = added_loads = 0
    checked: dict = {}
    for round_ in range(1, MAX_ROUNDS + 2):
        middles = [(group, edge, s, c) for group, edge in arcs for s in midpoints(slews)
                   for c in midpoints(loads) if (group, edge, s, c) not in checked]
        checked.update(measure(ctx, probe, pin, middles, runner, f"middles {round_}"))
        if round_ > MAX_ROUNDS:
            break
        new_slews, new_loads = set(), set()
        for group, edge in arcs:
            tables = tables_of(points, slews, loads, group, edge)
            for (group_, edge_, s, c), value in checked.items():
                if (group_, edge_) != (group, edge) or s in slews or c in loads:
                    continue
                delay_error = abs(tables[TABLES[edge][0]](s, c) - value.delay)
                slew_error = abs(tables[TABLES[edge][1]](s, c) - value.slew)
                if delay_error > 0.5 * arc_bound(value.delay) or slew_error > 0.5 * arc_bound(value.slew):
                    new_slews.add(s)
                    new_loads.add(c)
        new_slews = sorted(new_slews)[:MAX_ADDED - added_slews]
        new_loads = sorted(new_loads)[:MAX_ADDED - added_loads]
        if not new_slews and not new_loads:
            break
        added_slews += len(new_slews)
        added_loads += len(new_loads)
        slews = sorted(slews + new_slews)
        loads = sorted(loads + new_loads)
        points.update({key: value for key, value in checked.items() if key[2] in slews and key[3] in loads})
        fill(f"refinement {round_}")

    # Tables, one set for each timing group, and the middles still out of bound
    result: dict = {group: {} for group in groups}
    worst = 0.0
    for group, edge in arcs:
        tables = tables_of(points, slews, loads, group, edge)
        result[group].update({name: table.as_dict() for name, table in tables.items()})
        for (group_, edge_, s, c), value in checked.items():
            if (group_, edge_) == (group, edge) and s not in slews and c not in loads:
                worst = max(worst,
                            abs(tables[TABLES[edge][0]](s, c) - value.delay) / arc_bound(value.delay),
                            abs(tables[TABLES[edge][1]](s, c) - value.slew) / arc_bound(value.slew))

    capacitance = pin_capacitance(ctx, probe, pin, runner)
    states = len(probe["pins"][pin]["states"])
    transients = states * (len(set(points) | set(checked)) // len(groups) + 2)
    return {"tables": result[""] if groups == [""] else result, "capacitance": capacitance,
            "middle_worst_ratio": worst, "added": [added_slews, added_loads],
            "points": len(points), "transients": transients}


# ------------------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------------------

def capacitance_window(run: dict, vdd: float) -> dict:
    """Pin level (V) at which a capacitance run starts counting the pin's charge, and output
    level (V) whose crossing stops it."""
    return {"from": CAP_OPEN[run["in_edge"]] * vdd, "output": CAP_CLOSE * vdd}


def window_capacitance(charge: float, opened: float, closed: float) -> float:
    """Charge drawn into the pin over the voltage it moved, both negative on a falling edge."""
    return charge / (closed - opened)


def ramp_end(run: dict) -> float:
    """Time (s) at which a run's input ramp reaches its rail."""
    return START + run["slew"] / RAMP_SHARE


def window_value(record: dict, run: dict, where: str) -> float:
    """Capacitance of one run's result line, after checking its window."""
    opened, closed = run["window"]["from"], record["to_mv"] * 1e-3
    start, stop = record["from_ps"] * 1e-12, record["to_ps"] * 1e-12
    if not stop > start:
        raise NldmError(f"{where}: the output crossed at {record['to_ps']} ps, before the pin "
                        f"passed {opened:g} V at {record['from_ps']} ps")
    if not stop < ramp_end(run):
        raise NldmError(f"{where}: the output crossed at {record['to_ps']} ps, after the input "
                        f"ramp ended at {ramp_end(run) * 1e12:g} ps")
    if not (closed - opened) * (1 if run["in_edge"] == "rise" else -1) > 0:
        raise NldmError(f"{where}: the pin stood at {closed:g} V when the output crossed, not "
                        f"past {opened:g} V on its {run['in_edge']} edge")
    value = window_capacitance(record["charge_fc"] * 1e-15, opened, closed)
    if not value > 0:
        raise NldmError(f"{where}: {value:g} F is not positive")
    return value


def pin_capacitance(ctx: Context, probe: dict, pin: str, runner: Runner) -> dict:
    """Charge drawn from the start of the input edge until the output crosses its delay
    threshold, over the voltage the pin moved, mean over sensitising states, per input edge."""
    states = probe["pins"][pin]["states"]
    load = probe["c_min"]
    runs = [make_run(ctx, probe, pin, state, edge, CAP_SLEW, load) for edge in TABLES for state in states]
    for run in runs:
        run["window"] = capacitance_window(run, ctx.vdd)
    deck = render("nldm.sp.j2", **ctx.deck_values(runs=runs))
    records = runner.run(deck, ctx.includes(), CAP_SCHEMA, f"{ctx.cell} pin {pin} capacitance",
                         {"irna-cap": len(runs)}, runner.part("capacitance"))

    found: dict = {"rise": [], "fall": []}
    for record in records:
        run = runs[int(record["run"])]
        where = f"{ctx.cell} pin {pin} state {run['state']} {run['in_edge']} capacitance"
        found[run["in_edge"]].append(window_value(record, run, where))
    if not found["rise"] or not found["fall"]:
        raise NldmError(f"{ctx.cell} pin {pin}: capacitance runs missing")
    return {edge: float(np.mean(values)) for edge, values in found.items()}
