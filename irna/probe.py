# ------------------------------------------------------------------------------------------
# probe.py - truth table, DC thresholds and delay of a cell
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import math

import numpy as np

from . import cell as cellmod
from . import dc
from .context import Context
from .spice import Runner, Schema
from .spice import render as render_deck

C_MIN = 0.5e-15
C_GUESS = 100e-15
SLEW_LIMIT = 1.5e-9
SLEW_TOLERANCE = 0.03
MAX_LOAD_ROUNDS = 4
DC_STEP = 1e-3
EDGE = 20e-12
START = 50e-12

SCHEMA = Schema({
    "irna-vector": {"index": float, "y_mv": float},
    "irna-dc": {"curve": float, "vin_mv": float, "vout_mv": float},
    "irna-delay": {"run": float, "delay_ps": float, "slew_ps": float, "tend_ps": float,
                   "tstop_ps": float},
})


class ProbeError(Exception):
    pass


def render(ctx: Context, vectors=(), curves=(), delays=()) -> str:
    return render_deck("probe.sp.j2", **ctx.deck_values(vectors=list(vectors), curves=list(curves),
                                                       delays=list(delays), step=DC_STEP))


# ------------------------------------------------------------------------------------------
# Truth table
# ------------------------------------------------------------------------------------------

def truth_table(ctx: Context, runner: Runner) -> cellmod.Logic:
    vectors = cellmod.vectors(ctx.inputs)
    records = runner.run(render(ctx, vectors=vectors), ctx.includes(), SCHEMA,
                         f"{ctx.cell} truth table", {"irna-vector": len(vectors)})
    logic = cellmod.Logic(list(ctx.inputs))
    seen = set()
    for record in records:
        index = int(record["index"])
        vector = vectors[index]
        where = f"{ctx.cell} vector {cellmod.state_name(vector)}"
        logic.table[logic.key(vector)] = cellmod.logic_value(record["y_mv"] / 1000, ctx.vdd, where)
        seen.add(index)
    if seen != set(range(len(vectors))):
        raise ProbeError(f"{ctx.cell}: truth table has {len(seen)} of {len(vectors)} vectors")
    return logic


# ------------------------------------------------------------------------------------------
# Transfer curves and delays
# ------------------------------------------------------------------------------------------

def curve_list(ctx: Context, logic: cellmod.Logic) -> list[dict]:
    curves = []
    for pin in ctx.inputs:
        for state in logic.sensitising(pin):
            levels = {other: ctx.vdd * value for other, value in state.items()}
            levels[pin] = 0.0
            curves.append({"pin": pin, "state": cellmod.state_name(state), "levels": levels})
    return curves


def ramp(level_from: float, level_to: float) -> list[str]:
    return [f"{value:.9g}" for value in (0, level_from, START, level_from, START + EDGE,
                                         level_to, 1, level_to)]


def delay_runs(ctx: Context, logic: cellmod.Logic, load: float, tstop: float,
               group: str) -> list[dict]:
    runs = []
    for pin in ctx.inputs:
        for state in logic.sensitising(pin):
            for rising in (True, False):
                pwl = {other: ramp(ctx.vdd * value, ctx.vdd * value) for other, value in state.items()}
                pwl[pin] = ramp(0.0, ctx.vdd) if rising else ramp(ctx.vdd, 0.0)
                out_rises = logic.value({**state, pin: int(rising)}) == 1
                runs.append({"pin": pin, "state": cellmod.state_name(state), "pwl": pwl,
                             "group": group, "load": load, "tstop": tstop, "tstep": tstop / 2000,
                             "in_edge": "rise" if rising else "fall",
                             "out_edge": "rise" if out_rises else "fall"})
    return runs


def worst_delays(runs: list[dict], records: list, group: str) -> dict[str, tuple[float, float]]:
    """Largest delay and largest slew over states and edges, per pin."""
    worst: dict[str, tuple[float, float]] = {}
    for record in records:
        if record.tag != "irna-delay":
            continue
        run = runs[int(record["run"])]
        if run["group"] != group:
            continue
        delay, slew = record["delay_ps"] * 1e-12, record["slew_ps"] * 1e-12
        if delay <= 0 or slew <= 0:
            raise ProbeError(f"pin {run['pin']} state {run['state']}: delay {delay}, slew {slew}")
        old = worst.get(run["pin"], (0.0, 0.0))
        worst[run["pin"]] = (max(old[0], delay), max(old[1], slew))
    return worst


# ------------------------------------------------------------------------------------------
# Probe
# ------------------------------------------------------------------------------------------

def slowest(delays: dict[str, tuple[float, float]]) -> float:
    return max(slew for _, slew in delays.values())


def thresholds(ctx: Context, curves: list[dict], records: list) -> dict:
    samples: dict[int, list] = {}
    for record in records:
        if record.tag == "irna-dc":
            samples.setdefault(int(record["curve"]), []).append((record["vin_mv"], record["vout_mv"]))

    per_pin: dict[str, dict] = {}
    for index, curve in enumerate(curves):
        points = np.array(samples.get(index, []), dtype=float) / 1000
        where = f"{ctx.cell} pin {curve['pin']} state {curve['state']}"
        if len(points) < 5:
            raise ProbeError(f"{where}: transfer curve has {len(points)} samples")
        unity = dc.unity_gain(points[:, 0], points[:, 1], where)
        entry = per_pin.setdefault(curve["pin"], {"states": {}})
        entry["states"][curve["state"]] = {"vil": unity.vil, "vih": unity.vih,
                                           "vout_vil": unity.vout_vil, "vout_vih": unity.vout_vih,
                                           "curve": points}

    for pin, entry in per_pin.items():
        states = entry["states"]
        entry["vil"] = min(state["vil"] for state in states.values())
        entry["vih"] = max(state["vih"] for state in states.values())
        for name, state in states.items():
            where = f"{ctx.cell} pin {pin} state {name}"
            curve = state.pop("curve")
            state["hdc"] = {kind: dc.dc_height(curve[:, 0], curve[:, 1], ctx.vdd, kind,
                                               entry["vil"], entry["vih"], where)
                            for kind in ("low", "high")}
    return per_pin


def probe(ctx: Context, runner: Runner) -> dict:
    logic = truth_table(ctx, runner)
    curves = curve_list(ctx, logic)
    pins = ctx.inputs

    # Delay at the least load and a first guess of the greatest
    runs = (delay_runs(ctx, logic, C_MIN, 1e-9, "min")
            + delay_runs(ctx, logic, C_GUESS, 8e-9, "guess"))
    records = runner.run(render(ctx, curves=curves, delays=runs), ctx.includes(), SCHEMA,
                         f"{ctx.cell} thresholds and delays", {"irna-delay": len(runs)})
    per_pin = thresholds(ctx, curves, records)
    at_min = worst_delays(runs, records, "min")
    at_max = worst_delays(runs, records, "guess")

    # Greatest load: the slowest arc's output slew reaches 1.5 ns
    history = [(C_MIN, slowest(at_min)), (C_GUESS, slowest(at_max))]
    for _ in range(MAX_LOAD_ROUNDS):
        (load_0, slew_0), (load, slew) = history[-2], history[-1]
        if abs(slew - SLEW_LIMIT) <= SLEW_TOLERANCE * SLEW_LIMIT:
            break
        slope = (slew - slew_0) / (load - load_0)
        if slope <= 0:
            raise ProbeError(f"{ctx.cell}: output slew does not grow with load")
        load = load + (SLEW_LIMIT - slew) / slope
        runs_max = delay_runs(ctx, logic, load, START + EDGE + 6 * SLEW_LIMIT, "max")
        records_max = runner.run(render(ctx, delays=runs_max), ctx.includes(), SCHEMA,
                                 f"{ctx.cell} delays at {load * 1e15:.1f} fF",
                                 {"irna-delay": len(runs_max)})
        at_max = worst_delays(runs_max, records_max, "max")
        history.append((load, slowest(at_max)))
    load, slew = history[-1]
    if abs(slew - SLEW_LIMIT) > SLEW_TOLERANCE * SLEW_LIMIT:
        raise ProbeError(f"{ctx.cell}: greatest load not found in {MAX_LOAD_ROUNDS} rounds "
                         f"(slew {slew * 1e12:.0f} ps at {load * 1e15:.1f} fF)")

    truth = {cellmod.state_name(dict(zip(logic.inputs, key))): value
             for key, value in logic.table.items()}
    result = {"function": logic.function(), "truth": truth, "c_min": C_MIN, "c_max": load,
              "slew_at_c_max": slew, "devices": devices(ctx.netlist.path.read_text()), "pins": {}}
    for pin in pins:
        states = logic.sensitising(pin)
        entry = per_pin[pin]
        result["pins"][pin] = {
            "sense": logic.sense(pin),
            "states": [cellmod.state_name(state) for state in states],
            "state_values": {cellmod.state_name(state): state for state in states},
            "output_low_at_0": {cellmod.state_name(state): logic.value({**state, pin: 0}) == 0
                                for state in states},
            "vil": entry["vil"], "vih": entry["vih"], "dc_states": entry["states"],
            "td": {"c_min": at_min[pin][0], "c_max": at_max[pin][0]},
        }
    return result


def devices(netlist: str) -> int:
    """Transistors of a subckt, as instance (X) and MOSFET (M) lines; a transient's cost
    grows with them."""
    return sum(1 for line in netlist.splitlines() if line.lstrip()[:1].upper() in ("X", "M"))


def td_at(pin_probe: dict, c_min: float, c_max: float, load: float) -> float:
    """Delay at a load, linear between the axis ends."""
    low, high = pin_probe["td"]["c_min"], pin_probe["td"]["c_max"]
    share = (load - c_min) / (c_max - c_min)
    return low + share * (high - low)


def geometric_axis(start: float, stop: float, per_decade: int = 3) -> list[float]:
    if not 0 < start < stop:
        raise ProbeError(f"axis needs 0 < start < stop, got {start:g}, {stop:g}")
    count = math.ceil(per_decade * math.log10(stop / start) - 1e-9) + 1
    return [float(value) for value in np.geomspace(start, stop, max(count, 2))]
