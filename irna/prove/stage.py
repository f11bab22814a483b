# ------------------------------------------------------------------------------------------
# stage.py - coupled stage runs, their replay and sweeps
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from irna.cell import state_levels
from irna.kit import KitError, load_kit
from irna.liberty.header import LibertyError
from irna.liberty.reader import read_library
from irna.liberty.receivers import read_models
from irna.prediction import predict
from irna.receiver import ReceiverError, state_text
from irna.netlist import NetlistError, subckt
from irna.prove.playback import (PlaybackError, bench_environment, environment, port_nodes,
                                 read_cell, run_session, sensitising_states, state_name,
                                 subckt_ports)

KINDS = ("low", "high")
DRIVES = (1, 2, 4, 6, 8)

# A joined switch resistor is 1 mohm, an open one 1 Tohm
CLOSED = 1e-3
OPEN = 1e12
FAR = 1.0
PROBE_CURRENT = 1e-6

# Reference set
FLIP_BAND = (0.8, 1.2)
THRESHOLD_BAND = (0.9, 1.1)
LEAST_LOAD = 0.5e-15

# Shape pairs: equal height and width, rise shares apart
PAIR_HEIGHT = 5e-3
PAIR_WIDTH = 0.02
PAIR_SHARE = 0.2

# The stage and its replay run at this relative tolerance, tighter than irna's 1e-3: at 1e-3
# the gap between them stayed at 0.2 to 0.7 mV from 1 ps down to 0.25 ps steps, which is
# the solver's tolerance, and at 1e-4 it fell to about 0.05 mV
RELTOL = 1e-4

# Replay and sweeps
REPLAY_BOUND = 1e-3
SWEEP_STEP = 1e-3
FACTORS = ("cc", "slew", "ground", "drive")
# Stated direction: +1 where a larger value gives a larger glitch
DIRECTIONS = {"cc": 1, "slew": -1, "ground": -1, "drive": -1}
LEAST_SWEEP_VALUES = 5

# A run has seen its end when the input is back within this share of RIP
SETTLED_INPUT = 0.1
# and the output has turned back to within this share of ROP, or this floor
SETTLED_OUTPUT = 0.5
SETTLED_FLOOR = 5e-3


class StageError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    segments: int
    victim_r: float
    aggressor_r: float
    aggressor_ground: float
    aggressor_drive: int
    start: float
    tail: float
    step: float


@dataclass
class Case:
    name: str
    kind: str
    pin: str
    state: dict
    drive: int
    cc: float
    slew: float
    ground: float
    load: float
    pair: str = ""
    role: str = "reference"

    def varied(self, name: str, factor: str, value: float, role: str) -> "Case":
        values = {"cc": self.cc, "slew": self.slew, "ground": self.ground, "drive": self.drive}
        values[factor] = int(value) if factor == "drive" else value
        return Case(name, self.kind, self.pin, dict(self.state), values["drive"], values["cc"],
                    values["slew"], values["ground"], self.load, role=role)


@dataclass
class Sweep:
    kind: str
    base: Case
    values: dict


@dataclass
class CaseFile:
    stage: Stage
    cases: list[Case]
    sweeps: list[Sweep]
    lumped: str


STAGE_KEYS = {"segments": int, "victim_r_ohm": float, "aggressor_r_ohm": float,
              "aggressor_ground_ff": float, "aggressor_drive": int, "start_ps": float,
              "tail_ps": float, "step_ps": float}
CASE_KEYS = {"name", "kind", "pin", "state", "drive", "cc_ff", "slew_ps", "ground_ff", "load_ff",
             "pair"}
SWEEP_KEYS = {"kind", "pin", "state", "drive", "cc_ff", "slew_ps", "ground_ff", "load_ff"}


def positive(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StageError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise StageError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def drive_of(value, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value not in DRIVES:
        raise StageError(f"{what}: drive {value!r} is not one of {DRIVES}")
    return value


def read_stage(table, origin: str) -> Stage:
    if not isinstance(table, dict):
        raise StageError(f"{origin}: no [stage] table")
    unknown = sorted(set(table) - set(STAGE_KEYS))
    missing = sorted(set(STAGE_KEYS) - set(table))
    if unknown or missing:
        raise StageError(f"{origin}: [stage] unknown keys {unknown}, missing keys {missing}")
    values = {key: positive(table[key], f"{origin}: [stage] {key}") for key in STAGE_KEYS}
    if not float(table["segments"]).is_integer() or table["segments"] < 1:
        raise StageError(f"{origin}: [stage] segments must be a whole number")
    return Stage(int(values["segments"]), values["victim_r_ohm"], values["aggressor_r_ohm"],
                 values["aggressor_ground_ff"] * 1e-15,
                 drive_of(table["aggressor_drive"], f"{origin}: [stage]"),
                 values["start_ps"] * 1e-12, values["tail_ps"] * 1e-12,
                 values["step_ps"] * 1e-12)


def parse_state(text, pin: str, inputs: list[str], where: str) -> dict:
    """'B0C1' -> {'B': 0, 'C': 1}: every other input once, in the cell's pin order."""
    if not isinstance(text, str):
        raise StageError(f"{where}: state {text!r} is not text")
    others = [name for name in inputs if name != pin]
    found, missing, rest = state_levels(text, others)
    if missing is not None or rest:
        raise StageError(f"{where}: state '{text}' must set exactly {others}, in that "
                         f"order, each as PIN0 or PIN1")
    return found


def read_case(entry, inputs: list[str], keys: set, where: str) -> dict:
    if not isinstance(entry, dict):
        raise StageError(f"{where}: not a table")
    unknown = sorted(set(entry) - keys)
    required = keys - {"pair", "state"}
    missing = sorted(required - set(entry))
    if unknown or missing:
        raise StageError(f"{where}: unknown keys {unknown}, missing keys {missing}")
    kind = entry["kind"]
    if kind not in KINDS:
        raise StageError(f"{where}: kind '{kind}' is not one of {KINDS}")
    pin = entry["pin"]
    if pin not in inputs:
        raise StageError(f"{where}: pin '{pin}' is not an input of the cell ({inputs})")
    return {"kind": kind, "pin": pin,
            "state": parse_state(entry.get("state", ""), pin, inputs, where),
            "drive": drive_of(entry["drive"], where),
            "cc": positive(entry["cc_ff"], f"{where}: cc_ff") * 1e-15,
            "slew": positive(entry["slew_ps"], f"{where}: slew_ps") * 1e-12,
            "ground": positive(entry["ground_ff"], f"{where}: ground_ff") * 1e-15,
            "load": positive(entry["load_ff"], f"{where}: load_ff") * 1e-15}


def read_case_file(path: Path, cell: str, inputs: list[str]) -> CaseFile:
    if not path.is_file():
        raise StageError(f"case file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StageError(f"{path} is not valid TOML: {error}") from None
    stage = read_stage(data.get("stage"), str(path))
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise StageError(f"{path}: {len(entries)} [[cell]] tables for {cell}, expected 1")
    entry = entries[0]
    unknown = sorted(set(entry) - {"name", "cases", "sweeps", "lumped"})
    if unknown:
        raise StageError(f"{path}: {cell} has unknown keys {unknown}")

    cases = []
    for number, item in enumerate(entry.get("cases", []), 1):
        where = f"{path}: {cell} case {number}"
        values = read_case(item, inputs, CASE_KEYS, where)
        name = item["name"]
        if not isinstance(name, str) or not re.fullmatch(r"[a-z0-9_]+", name):
            raise StageError(f"{where}: name {name!r} must be lower-case letters, digits or _")
        cases.append(Case(name=name, pair=str(item.get("pair", "")), **values))
    names = [case.name for case in cases]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StageError(f"{path}: {cell} repeats case names {repeated}")
    if not cases:
        raise StageError(f"{path}: {cell} has no cases")

    sweeps = []
    for number, item in enumerate(entry.get("sweeps", []), 1):
        where = f"{path}: {cell} sweep {number}"
        if not isinstance(item, dict) or "values" not in item:
            raise StageError(f"{where}: needs a values table")
        base = read_case({key: value for key, value in item.items() if key != "values"},
                         inputs, SWEEP_KEYS, where)
        values = read_sweep_values(item["values"], where)
        sweeps.append(Sweep(base["kind"], Case(name=f"sweep_{base['kind']}", **base), values))

    lumped = entry.get("lumped")
    if lumped not in names:
        raise StageError(f"{path}: {cell} lumped case {lumped!r} is not one of its cases")
    return CaseFile(stage, cases, sweeps, lumped)


def read_sweep_values(table, where: str) -> dict:
    if not isinstance(table, dict) or sorted(table) != sorted(FACTORS):
        raise StageError(f"{where}: values must give exactly {FACTORS}")
    found = {}
    for factor in FACTORS:
        values = table[factor]
        if not isinstance(values, list) or len(values) < LEAST_SWEEP_VALUES:
            raise StageError(f"{where}: {factor} needs at least {LEAST_SWEEP_VALUES} values")
        if factor == "drive":
            found[factor] = [drive_of(value, f"{where}: {factor}") for value in values]
        else:
            scale = 1e-12 if factor == "slew" else 1e-15
            found[factor] = [positive(value, f"{where}: {factor}") * scale for value in values]
        if len(set(found[factor])) != len(found[factor]):
            raise StageError(f"{where}: {factor} repeats a value")
    return found


def sweep_cases(sweep: Sweep) -> list[Case]:
    cases = []
    for factor in FACTORS:
        for number, value in enumerate(sweep.values[factor]):
            cases.append(sweep.base.varied(f"sweep_{sweep.kind}_{factor}_{number}", factor,
                                           value, f"sweep_{factor}"))
    return cases


# ------------------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------------------

@dataclass
class Waveform:
    time: np.ndarray
    pin: np.ndarray
    output: np.ndarray
    aggressor: np.ndarray


def read_waveform(path: Path) -> Waveform:
    if not path.is_file():
        raise StageError(f"waveform not found: {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise StageError(f"{path}: holds {len(lines)} lines, no waveform")
    header = lines[0].split()
    if header[0] != "time" or len(header) != 4:
        raise StageError(f"{path}: header '{lines[0].strip()}' is not time and three vectors")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise StageError(f"{path}: unparsed line: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise StageError(f"{path}: rows are not four finite numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise StageError(f"{path}: time does not increase")
    return Waveform(data[:, 0], data[:, 1], data[:, 2], data[:, 3])


def crossing(time: np.ndarray, values: np.ndarray, level: float, start: int, step: int) -> float:
    """Time where `values` crosses `level`, searching from index `start` in direction `step`."""
    index = start
    while 0 <= index + step < len(values):
        a, b = values[index], values[index + step]
        if (a - level) * (b - level) <= 0 and a != b:
            fraction = (level - a) / (b - a)
            return float(time[index] + fraction * (time[index + step] - time[index]))
        index += step
    raise StageError(f"no crossing of {level:.6g} V")


@dataclass
class Glitch:
    height: float
    width: float
    rise_share: float


def glitch_of(time: np.ndarray, values: np.ndarray, sign: int) -> Glitch:
    """Peak excursion from the first value in direction `sign`, its 50% width and the share
    of that width before the peak."""
    excursion = sign * (values - values[0])
    peak = int(np.argmax(excursion))
    height = float(excursion[peak])
    if height <= 0:
        raise StageError("the input never leaves its rest level")
    half = height / 2
    up = crossing(time, excursion, half, peak, -1)
    down = crossing(time, excursion, half, peak, 1)
    return Glitch(height, down - up, (float(time[peak]) - up) / (down - up))


def output_peak(values: np.ndarray, sign: int) -> float:
    """Peak excursion of Y from rest in direction `sign`; the other side is never taken."""
    return float(max(0.0, np.max(sign * (values - values[0]))))


def slew_2080(time: np.ndarray, values: np.ndarray, vdd: float) -> float:
    """20% to 80% transition time of a rail-to-rail edge."""
    rising = values[-1] > values[0]
    first, second = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    return crossing(time, values, second, 0, 1) - crossing(time, values, first, 0, 1)


# ------------------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------------------

def output_high(function, case: Case) -> bool:
    return bool(function({**case.state, case.pin: 0 if case.kind == "low" else 1}))


def directions(function, case: Case) -> tuple[int, int]:
    """(input sign, output sign) of the glitch."""
    pin_sign = 1 if case.kind == "low" else -1
    return pin_sign, -1 if output_high(function, case) else 1


def flip_rop(rest: float, high: bool, vil: float, vih: float) -> float:
    """Excursion of Y from rest at which it crosses the pin's DC threshold."""
    value = rest - vih if high else vil - rest
    if value <= 0:
        raise StageError(f"output rests at {rest:.4f} V, already past its threshold")
    return value


def threshold_height(kind: str, vil: float, vih: float, vdd: float) -> float:
    return vil if kind == "low" else vdd - vih


# ------------------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------------------

@dataclass
class Outcome:
    case: Case
    rip: float
    width: float
    rise_share: float
    rop: float
    flip: float
    threshold: float
    aggressor_slew: float
    replay: float | None = None
    predicted: float | None = None
    failure: str | None = None

    @property
    def fails(self) -> bool:
        return self.rop >= self.flip

    @property
    def flip_ratio(self) -> float:
        return self.rop / self.flip

    @property
    def prediction_error(self) -> float:
        if self.predicted is None:
            raise StageError(f"case {self.case.name} has no prediction")
        return self.predicted - self.rop

    @property
    def replay_gap(self) -> float:
        if self.replay is None:
            raise StageError(f"case {self.case.name} has no replay")
        return abs(self.replay - self.rop)


def outcome_of(case: Case, waveform: Waveform, function, vil: float, vih: float,
               vdd: float) -> Outcome:
    pin_sign, out_sign = directions(function, case)
    glitch = glitch_of(waveform.time, waveform.pin, pin_sign)
    rest = float(waveform.output[0])
    high = output_high(function, case)
    if high and rest <= vih or not high and rest >= vil:
        raise StageError(f"case {case.name}: output rests at {rest:.4f} V, on the wrong side "
                         f"of its threshold")
    tail = pin_sign * (waveform.pin[-1] - waveform.pin[0])
    if tail > SETTLED_INPUT * glitch.height:
        raise StageError(f"case {case.name}: the input is still {tail * 1e3:.1f} mV from rest "
                         f"at the end of the run; the run is too short")
    rop = output_peak(waveform.output, out_sign)
    last = out_sign * (waveform.output[-1] - rest)
    if last > max(SETTLED_OUTPUT * rop, SETTLED_FLOOR):
        raise StageError(f"case {case.name}: the output is still {last * 1e3:.1f} mV from rest "
                         f"at the end of the run, against a peak of {rop * 1e3:.1f} mV; the "
                         f"run is too short")
    return Outcome(case, glitch.height, glitch.width, glitch.rise_share,
                   rop, flip_rop(rest, high, vil, vih),
                   threshold_height(case.kind, vil, vih, vdd),
                   slew_2080(waveform.time, waveform.aggressor, vdd))


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------

def driver_name(drive: int) -> str:
    return f"irna_stage_inv_{drive}"


def driver_text(kit_spice: Path, library: str) -> str:
    """The kit's inverters, renamed so that a receiver of the same name keeps its own netlist."""
    if not kit_spice.is_file():
        raise StageError(f"kit netlist not found: {kit_spice}")
    text = kit_spice.read_text()
    blocks = []
    for drive in DRIVES:
        cell = f"{library}__inv_{drive}"
        try:
            block = subckt(text, cell, str(kit_spice))
        except NetlistError as error:
            raise StageError(str(error)) from None
        ports = block.splitlines()[0].split()[2:]
        if ports != ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]:
            raise StageError(f"{cell}: ports {ports} are not A VGND VNB VPB VPWR Y")
        blocks.append(block.replace(cell, driver_name(drive), 1))
    return "* Kit inverters for the stage's drivers\n" + "\n".join(blocks) + "\n"


def driver_nodes(input_node: str, output_node: str) -> str:
    return f"{input_node} vgnd vgnd vpwr vpwr {output_node}"


def ramp(case: Case, stage: Stage, vdd: float) -> list[float]:
    """Aggressor input: a straight ramp whose 20% to 80% time is the case's slew. The
    aggressor inverts, so its input falls for a rising aggressor net."""
    begin, end = (vdd, 0.0) if case.kind == "low" else (0.0, vdd)
    return [0.0, begin, stage.start, begin, stage.start + case.slew / 0.6, end, FAR, end]


def stop_time(case: Case, stage: Stage) -> float:
    return stage.start + case.slew / 0.6 + stage.tail


def case_task(case: Case, stage: Stage, inputs: list[str], vdd: float) -> dict:
    levels = {name.lower(): vdd * case.state.get(name, 0) for name in inputs}
    levels[case.pin.lower()] = 0.0
    return {"name": case.name, "node": case.pin.lower(), "drive": case.drive, "cc": case.cc,
            "ground": case.ground, "load": case.load, "levels": levels,
            "ramp": ramp(case, stage, vdd), "step": stage.step, "stop": stop_time(case, stage),
            "waveform": f"{case.name}.txt"}


def victim_input(kind: str, vdd: float) -> float:
    """Input of the inverting victim driver, so that the net rests at the kind's level."""
    return vdd if kind == "low" else 0.0


def session(folder: Path, stem: str, template: str, **values) -> tuple[list, str]:
    """Renders a stage template, runs it in one ngspice session and gives its records and
    the result file's name for messages."""
    deck = environment().get_template(template).render(results=f"{stem}.txt", **values)
    try:
        records = run_session(folder, stem, deck)
    except PlaybackError as error:
        raise StageError(str(error)) from None
    return records, str(folder / f"{stem}.txt")


@dataclass
class Bench:
    folder: Path
    header: Path
    netlist: Path
    drivers: Path
    vdd: float
    stage: Stage
    cell: str
    nodes: list[str]
    inputs: list[str]
    output: str
    transients: int = 0

    def run(self, kind: str, cases: list[Case]) -> dict[str, Path]:
        """One session for a kind's cases; each case's waveform file by name."""
        tasks = [case_task(case, self.stage, self.inputs, self.vdd) for case in cases]
        records, origin = session(
            self.folder, f"stage_{kind}", "stage.sp.j2",
            header=self.header, drivers=self.drivers, netlist=self.netlist, cell=self.cell,
            kind=kind, nodes=self.nodes, vdd=self.vdd, victim_in=victim_input(kind, self.vdd),
            drives=DRIVES, driver_cells={drive: driver_name(drive) for drive in DRIVES},
            driver_nodes=driver_nodes, aggressor_drive=self.stage.aggressor_drive,
            aggressor_from=ramp(cases[0], self.stage, self.vdd)[1], far=FAR,
            segments=self.stage.segments, victim_r=self.stage.victim_r,
            aggressor_r=self.stage.aggressor_r, aggressor_ground=self.stage.aggressor_ground,
            inputs=[pin.lower() for pin in self.inputs], output=self.output.lower(),
            open=OPEN, closed=CLOSED, reltol=RELTOL, cases=tasks)
        found = {}
        for tag, fields in records:
            if tag != "case":
                raise StageError(f"{origin}: unexpected result line '{tag}'")
            name = fields.get("name")
            try:
                end, stop = float(fields["tend_ps"]), float(fields["tstop_ps"])
            except (KeyError, ValueError):
                raise StageError(f"{origin}: case {name}: unparsed end or stop time") from None
            # Both are echoed with six digits, so one part in 1e5 is allowed
            if end < stop * (1 - 1e-5):
                raise StageError(f"{origin}: case {name} stopped at {end} ps of {stop} ps")
            found[name] = self.folder / f"{name}.txt"
            self.transients += 1
        missing = [case.name for case in cases if case.name not in found]
        if missing:
            raise StageError(f"{origin}: no result for cases {missing}")
        return found


# ------------------------------------------------------------------------------------------
# Replay
# ------------------------------------------------------------------------------------------

def pwl_rows(waveform: Waveform, per_row: int = 4) -> list[str]:
    """Time and pin voltage of the saved waveform, 13 significant digits each."""
    pairs = [f"{time:.12e} {value:.12e}" for time, value in zip(waveform.time, waveform.pin)]
    return [" ".join(pairs[index:index + per_row]) for index in range(0, len(pairs), per_row)]


def replay_nodes(case: Case, nodes: list[str], inputs: list[str], output: str) -> list[str]:
    """The receiver's stage nodes (port_nodes) renamed for the replay deck: the pin to the
    replay source, Y to its own load, the other inputs tied to their state's rail."""
    names = {case.pin.lower(): "replay", output.lower(): "out"}
    names.update({pin.lower(): "vpwr" if case.state[pin] else "vgnd"
                  for pin in inputs if pin != case.pin})
    return [names.get(node, node) for node in nodes]


def replay(bench: Bench, outcome: Outcome, waveform: Waveform, function) -> None:
    """Drives the receiver alone with the saved RIP and stores its output peak."""
    case = outcome.case
    task = {"name": case.name, "rows": pwl_rows(waveform),
            "nodes": replay_nodes(case, bench.nodes, bench.inputs, bench.output),
            "load": case.load, "sign": directions(function, case)[1]}
    stop = float(waveform.time[-1])
    records, origin = session(
        bench.folder, f"replay_{case.name}", "stage_replay.sp.j2",
        header=bench.header, netlist=bench.netlist, cell=bench.cell, vdd=bench.vdd, case=task,
        step=bench.stage.step, stop=stop, reltol=RELTOL)
    if len(records) != 1 or records[0][0] != "replay" or records[0][1].get("name") != case.name:
        raise StageError(f"{origin}: expected one replay line for case {case.name}")
    fields = records[0][1]
    try:
        end, stop_ps = float(fields["tend_ps"]), float(fields["tstop_ps"])
        peak = float(fields["peak_mv"]) / 1e3
    except (KeyError, ValueError):
        raise StageError(f"{origin}: case {case.name}: unparsed replay line") from None
    if end < stop_ps * (1 - 1e-5):
        raise StageError(f"{origin}: replay stopped at {end} ps of {stop_ps} ps")
    if not math.isfinite(peak):
        raise StageError(f"{origin}: case {case.name}: replay peak is {fields['peak_mv']}")
    outcome.replay = max(0.0, peak)
    bench.transients += 1


# ------------------------------------------------------------------------------------------
# Prediction from the receiver model
# ------------------------------------------------------------------------------------------

# |ROP_predicted - ROP_direct| bound of the specification
PREDICTION_BOUND = 25e-3


def model_key(cell: str, case: Case) -> str:
    return f"{cell}/{case.pin}/{state_text(case.state)}"


def predicted_rop(model, outcome: Outcome, waveform: Waveform, function) -> float:
    """Peak of the model's output over the saved RIP, from its own rest, in the direction
    the case's kind drives Y."""
    case = outcome.case
    guess = {node: float(waveform.output[0]) if node == model.output else 0.5 * model.vdd
             for node in model.nodes}
    try:
        trajectory = predict(model, waveform.time, waveform.pin, case.load, guess)
    except ReceiverError as error:
        raise StageError(f"case {case.name}: prediction failed: {error}") from None
    return output_peak(trajectory.node(model.output), directions(function, case)[1])


def prediction_figures(outcomes: list[Outcome], required: set[str], written: set[str],
                       listed: set[str]) -> dict:
    """Worst error over the predicted cases, their count, the count over the bound, the
    cases whose prediction failed (an input outside the model's axes, or a solver that
    stopped), and the models the cases need that are neither written nor listed."""
    predicted = [outcome for outcome in outcomes if outcome.predicted is not None]
    worst = max((abs(outcome.prediction_error) for outcome in predicted), default=None)
    return {"predict_cases": len(predicted),
            "predict_failed": sum(outcome.failure is not None for outcome in outcomes),
            "predict_worst_mv": worst * 1e3 if worst is not None else None,
            "predict_over": sum(abs(outcome.prediction_error) > PREDICTION_BOUND
                                for outcome in predicted),
            "models_unlisted": len(required - written - listed),
            "models_listed_written": len(listed & written)}


def listed_models(pending: Path | None, name: str, cell: str) -> set[str]:
    """Models of the cell that signoff/pending lists as left out."""
    if pending is None:
        return set()
    if not pending.is_file():
        raise StageError(f"pending list not found: {pending}")
    prefix = f"left_out:receiver:{name}/{cell}/"
    found = set()
    for line in pending.read_text().splitlines():
        key = line.strip().split(" ", 1)[0]
        if key.startswith(prefix):
            found.add(key.removeprefix(f"left_out:receiver:{name}/"))
    return found


# ------------------------------------------------------------------------------------------
# Lumped second calculation of RIP
# ------------------------------------------------------------------------------------------

def holding_resistance(bench: Bench, kind: str) -> dict[int, float]:
    """Small-signal output resistance (ohm) of each victim driver at its rest level, the
    probe current pushing the net the way the kind's glitch does."""
    current = PROBE_CURRENT if kind == "low" else -PROBE_CURRENT
    records, origin = session(
        bench.folder, f"hold_{kind}", "stage_hold.sp.j2",
        header=bench.header, drivers=bench.drivers, kind=kind, vdd=bench.vdd,
        victim_in=victim_input(kind, bench.vdd), drives=DRIVES,
        driver_cells={drive: driver_name(drive) for drive in DRIVES}, driver_nodes=driver_nodes,
        current=current)
    found = {}
    for tag, fields in records:
        try:
            drive, value = int(fields["drive"]), float(fields["r_ohm"])
        except (KeyError, ValueError):
            raise StageError(f"{origin}: unparsed hold line") from None
        if tag != "hold" or not value > 0 or not math.isfinite(value):
            raise StageError(f"{origin}: drive {drive}: holding resistance {value} ohm")
        found[drive] = value
    if sorted(found) != sorted(DRIVES):
        raise StageError(f"{origin}: holding resistance for drives {sorted(found)}, "
                         f"expected {DRIVES}")
    return found


def lumped_rip(resistance: float, cc: float, ground: float, pin: float, edge: float,
               vdd: float) -> float:
    """Peak of a node held by `resistance` to its rest level, coupled through `cc` to a
    straight ramp of `vdd` over `edge`, with `ground` and `pin` to ground: the peak comes at
    the ramp's end, R Cc (vdd / edge) (1 - exp(-edge / tau)), tau = R (Cc + Cg + Cpin)."""
    for value, what in ((resistance, "resistance"), (cc, "Cc"), (edge, "edge")):
        if not value > 0:
            raise StageError(f"lumped RIP: {what} {value:g} is not positive")
    if ground < 0 or pin < 0:
        raise StageError("lumped RIP: a ground or pin capacitance is negative")
    tau = resistance * (cc + ground + pin)
    return resistance * cc * vdd / edge * (1 - math.exp(-edge / tau))


# ------------------------------------------------------------------------------------------
# Reference set
# ------------------------------------------------------------------------------------------

def band(outcome: Outcome) -> str:
    share = outcome.rip / outcome.threshold
    if share < THRESHOLD_BAND[0]:
        return "below"
    if share > THRESHOLD_BAND[1]:
        return "above"
    return "across"


def near_flip(outcome: Outcome) -> bool:
    return FLIP_BAND[0] <= outcome.flip_ratio <= FLIP_BAND[1]


@dataclass
class Pair:
    name: str
    first: Outcome
    second: Outcome

    @property
    def height_gap(self) -> float:
        return abs(self.first.rip - self.second.rip)

    @property
    def width_gap(self) -> float:
        return abs(self.first.width - self.second.width) / max(self.first.width,
                                                               self.second.width)

    @property
    def share_gap(self) -> float:
        return abs(self.first.rise_share - self.second.rise_share)

    @property
    def matched(self) -> bool:
        return (self.height_gap <= PAIR_HEIGHT and self.width_gap <= PAIR_WIDTH
                and self.share_gap >= PAIR_SHARE)


def pairs_of(outcomes: list[Outcome]) -> list[Pair]:
    members: dict[str, list[Outcome]] = {}
    for outcome in outcomes:
        if outcome.case.pair:
            members.setdefault(outcome.case.pair, []).append(outcome)
    pairs = []
    for name, found in sorted(members.items()):
        if len(found) != 2:
            raise StageError(f"pair '{name}' has {len(found)} cases, not 2")
        if found[0].case.kind != found[1].case.kind:
            raise StageError(f"pair '{name}' mixes the {found[0].case.kind} and "
                             f"{found[1].case.kind} kinds")
        pairs.append(Pair(name, found[0], found[1]))
    return pairs


def set_figures(outcomes: list[Outcome], greatest_load: float) -> dict:
    """Counts that the reference set is held to, each the least over the two kinds."""
    by_kind = {kind: [outcome for outcome in outcomes if outcome.case.kind == kind]
               for kind in KINDS}
    pairs = pairs_of(outcomes)
    bands_missing = 0
    loads_short = 0
    for kind, own in by_kind.items():
        bands_missing += len({"below", "across", "above"} - {band(item) for item in own})
        loads = [item.case.load for item in own]
        if not loads or min(loads) > LEAST_LOAD * (1 + 1e-6) or \
                max(loads) < greatest_load * (1 - 1e-6):
            loads_short += 1
    return {
        "cases": min(len(own) for own in by_kind.values()),
        "near_flip": min(sum(near_flip(item) for item in own) for own in by_kind.values()),
        "bands_missing": bands_missing,
        "loads_short": loads_short,
        "pairs": min(sum(pair.matched for pair in pairs if pair.first.case.kind == kind)
                     for kind in KINDS),
    }


def replays_over(outcomes: list[Outcome]) -> int:
    return sum(outcome.replay_gap > REPLAY_BOUND for outcome in outcomes)


def worst_replay(outcomes: list[Outcome]) -> Outcome:
    if not outcomes:
        raise StageError("no case was replayed")
    return max(outcomes, key=lambda outcome: outcome.replay_gap)


# ------------------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------------------

@dataclass
class Finding:
    kind: str
    factor: str
    quantity: str
    low: float
    high: float
    step: float

    def line(self) -> str:
        return (f"{self.kind} {self.factor}: {self.quantity} moves {self.step * 1e3:+.2f} mV "
                f"from {self.low:g} to {self.high:g}, against the stated direction")


def factor_value(case: Case, factor: str) -> float:
    return {"cc": case.cc * 1e15, "slew": case.slew * 1e12, "ground": case.ground * 1e15,
            "drive": case.drive}[factor]


def sweep_findings(outcomes: list[Outcome]) -> tuple[list[Finding], int]:
    """Steps against the stated direction by more than 1 mV, and the steps checked."""
    findings = []
    steps = 0
    for kind in KINDS:
        for factor in FACTORS:
            own = [outcome for outcome in outcomes if outcome.case.kind == kind
                   and outcome.case.role == f"sweep_{factor}"]
            own.sort(key=lambda outcome: factor_value(outcome.case, factor))
            for before, after in zip(own, own[1:]):
                for quantity in ("rip", "rop"):
                    step = getattr(after, quantity) - getattr(before, quantity)
                    steps += 1
                    if DIRECTIONS[factor] * step < -SWEEP_STEP:
                        findings.append(Finding(kind, factor, quantity.upper(),
                                                factor_value(before.case, factor),
                                                factor_value(after.case, factor), step))
    return findings, steps


# ------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------

# The lumped closed form must meet the direct RIP within this factor, and miss it when the
# stage's Cc is doubled or halved
LUMPED_FACTOR = 1.2


def greatest_load(lib_path: Path, cell: str) -> float:
    try:
        library = read_library(lib_path)
    except LibertyError as error:
        raise StageError(f"cannot read Liberty {lib_path}: {error}") from None
    view = library.cells[cell]
    loads = [float(timing.tables[group].index_2[-1]) for timing in view.timing.values()
             for group in ("cell_rise", "cell_fall") if group in timing.tables]
    if not loads:
        raise StageError(f"{cell}: no delay table in {lib_path} to take the greatest load from")
    return max(loads)


def lumped_cases(case: Case) -> list[Case]:
    return [case.varied(f"{case.name}_cc_doubled", "cc", case.cc * 2, "lumped_doubled"),
            case.varied(f"{case.name}_cc_halved", "cc", case.cc / 2, "lumped_halved")]


@dataclass
class Result:
    outcomes: list[Outcome]
    sweeps: list[Outcome]
    lumped: dict
    holds: dict
    figures: dict
    findings: list[Finding] = field(default_factory=list)


def measure(lib_path: Path, cell: str, cases_path: Path, kit_name: str, folder: Path,
            header: Path, netlist: Path, vdd: float, models_path: Path | None = None,
            pending: Path | None = None, name: str = "") -> Result:
    try:
        facts = read_cell(lib_path, cell)
        nodes = port_nodes(subckt_ports(netlist, cell), facts)
    except PlaybackError as error:
        raise StageError(str(error)) from None
    if not header.is_file():
        raise StageError(f"SPICE header not found: {header}")
    case_file = read_case_file(cases_path, cell, facts.inputs)
    for pin in facts.inputs:
        view = facts.pins[pin]
        if view.vil is None or view.vih is None:
            raise StageError(f"{cell}: pin {pin} has no input_voltage in {lib_path}")
        capacitance = view.rise_capacitance, view.fall_capacitance
        if None in capacitance:
            raise StageError(f"{cell}: pin {pin} has no rise or fall capacitance")
    for case in case_file.cases:
        if not any(case.state == state
                   for state in sensitising_states(facts.function, case.pin, facts.inputs)):
            raise StageError(f"{cell} case {case.name}: state {state_name(case.state)} does "
                             f"not sensitise pin {case.pin}")

    try:
        kit = load_kit(kit_name)
    except KitError as error:
        raise StageError(str(error)) from None
    folder.mkdir(parents=True, exist_ok=True)
    drivers = folder / "drivers.spice"
    drivers.write_text(driver_text(kit.cell_spice, kit.library))
    bench = Bench(folder, header.resolve(), netlist.resolve(), drivers.resolve(), vdd,
                  case_file.stage, cell, nodes, facts.inputs, facts.output)

    models = {}
    if models_path is not None:
        try:
            models = {key: model for key, model in read_models(models_path).items()
                      if key.startswith(f"{cell}/")}
        except LibertyError as error:
            raise StageError(str(error)) from None
    listed = listed_models(pending, name, cell)

    lumped_case = next(case for case in case_file.cases if case.name == case_file.lumped)
    extra = {kind: [] for kind in KINDS}
    for sweep in case_file.sweeps:
        extra[sweep.kind] += sweep_cases(sweep)
    extra[lumped_case.kind] += lumped_cases(lumped_case)

    outcomes, others = [], []
    for kind in KINDS:
        own = [case for case in case_file.cases if case.kind == kind]
        if not own:
            raise StageError(f"{cell}: no {kind} case in {cases_path}")
        files = bench.run(kind, own + extra[kind])
        for case in own + extra[kind]:
            waveform = read_waveform(files[case.name])
            view = facts.pins[case.pin]
            try:
                outcome = outcome_of(case, waveform, facts.function, view.vil, view.vih, vdd)
            except StageError as error:
                raise StageError(f"{cell}: {error}") from None
            if case.role == "reference":
                replay(bench, outcome, waveform, facts.function)
                model = models.get(model_key(cell, case))
                if model is not None:
                    try:
                        outcome.predicted = predicted_rop(model, outcome, waveform,
                                                          facts.function)
                    except StageError as error:
                        outcome.failure = str(error)
                outcomes.append(outcome)
            else:
                others.append(outcome)

    holds = holding_resistance(bench, lumped_case.kind)
    lumped = lumped_figures(lumped_case, outcomes, others, holds, facts, case_file.stage, vdd)
    findings, steps = sweep_findings(others)
    sweeps = [outcome for outcome in others if outcome.case.role.startswith("sweep_")]
    figures = set_figures(outcomes, greatest_load(lib_path, cell))
    figures.update(replay_worst_mv=worst_replay(outcomes).replay_gap * 1e3,
                   replay_over=replays_over(outcomes),
                   sweep_findings=len(findings), sweep_steps=steps,
                   **(prediction_figures(outcomes, {model_key(cell, outcome.case)
                                                    for outcome in outcomes},
                                         set(models), listed) if models_path else {}),
                   transients=bench.transients, **{key: value for key, value in lumped.items()
                                                   if key.startswith("lumped_ratio")})
    return Result(outcomes, sweeps, lumped, holds, figures, findings)


def lumped_figures(case: Case, outcomes: list[Outcome], others: list[Outcome], holds: dict,
                   facts, stage: Stage, vdd: float) -> dict:
    """The closed form from the case's own parameters against its direct RIP, and against
    the RIP of the same stage with Cc doubled and halved."""
    direct = next(outcome for outcome in outcomes if outcome.case.name == case.name)
    view = facts.pins[case.pin]
    pin = view.rise_capacitance if case.kind == "low" else view.fall_capacitance
    resistance = holds[case.drive] + stage.victim_r / 2
    edge = direct.aggressor_slew / 0.6
    value = lumped_rip(resistance, case.cc, case.ground, pin, edge, vdd)
    by_role = {outcome.case.role: outcome for outcome in others
               if outcome.case.name.startswith(f"{case.name}_cc_")}
    sharing = vdd * case.cc / (case.cc + case.ground + pin)
    return {"case": case.name, "resistance": resistance, "edge": edge, "pin": pin,
            "sharing_ratio": sharing / direct.rip,
            "rip_lumped": value, "rip_direct": direct.rip,
            "rip_doubled": by_role["lumped_doubled"].rip,
            "rip_halved": by_role["lumped_halved"].rip,
            "lumped_ratio": value / direct.rip,
            "lumped_ratio_cc_doubled": value / by_role["lumped_doubled"].rip,
            "lumped_ratio_cc_halved": value / by_role["lumped_halved"].rip}


# ------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------

CASE_COLUMNS = ["name", "kind", "pin", "state", "drive", "cc_ff", "slew_ps", "ground_ff",
                "load_ff", "pair", "rip_mv", "width_ps", "rise_share", "threshold_mv",
                "band", "rop_mv", "flip_mv", "flip_ratio", "verdict", "replay_mv", "gap_mv",
                "aggressor_slew_ps", "predicted_mv", "error_mv"]


def case_row(outcome: Outcome) -> list:
    case = outcome.case
    return [case.name, case.kind, case.pin, state_name(case.state), case.drive,
            f"{case.cc * 1e15:.6g}", f"{case.slew * 1e12:.6g}", f"{case.ground * 1e15:.6g}",
            f"{case.load * 1e15:.6g}", case.pair, f"{outcome.rip * 1e3:.3f}",
            f"{outcome.width * 1e12:.2f}", f"{outcome.rise_share:.3f}",
            f"{outcome.threshold * 1e3:.1f}", band(outcome), f"{outcome.rop * 1e3:.3f}",
            f"{outcome.flip * 1e3:.1f}", f"{outcome.flip_ratio:.3f}",
            "fail" if outcome.fails else "pass",
            "" if outcome.replay is None else f"{outcome.replay * 1e3:.3f}",
            "" if outcome.replay is None else f"{outcome.replay_gap * 1e3:.4f}",
            f"{outcome.aggressor_slew * 1e12:.2f}",
            "failed" if outcome.failure else
            "" if outcome.predicted is None else f"{outcome.predicted * 1e3:.3f}",
            "" if outcome.predicted is None else f"{outcome.prediction_error * 1e3:+.3f}"]


def write_tables(folder: Path, result: Result) -> None:
    with (folder / "stage.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CASE_COLUMNS)
        for outcome in result.outcomes:
            writer.writerow(case_row(outcome))
    with (folder / "sweeps.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["factor", "value"] + CASE_COLUMNS)
        for outcome in result.sweeps:
            factor = outcome.case.role.removeprefix("sweep_")
            writer.writerow([factor, f"{factor_value(outcome.case, factor):g}"]
                            + case_row(outcome))
    with (folder / "findings.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "factor", "quantity", "from", "to", "step_mv"])
        for finding in result.findings:
            writer.writerow([finding.kind, finding.factor, finding.quantity,
                             f"{finding.low:g}", f"{finding.high:g}",
                             f"{finding.step * 1e3:.3f}"])
    with (folder / "lumped.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["quantity", "value"])
        for key, value in result.lumped.items():
            writer.writerow([key, value if isinstance(value, str) else f"{value:.6g}"])
        for drive, value in sorted(result.holds.items()):
            writer.writerow([f"hold_drive_{drive}_ohm", f"{value:.6g}"])


# ------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.prove.stage",
                                     description="Run a cell's coupled stage cases, replay "
                                                 "their RIP and sweep the four factors.")
    parser.add_argument("--lib", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cases", required=True, type=Path)
    parser.add_argument("--kit", required=True, help="kit whose inverters drive the stage")
    parser.add_argument("--models", type=Path, help="companion file of receiver models; "
                        "ROP is predicted for each case whose model it holds")
    parser.add_argument("--pending", type=Path, help="signoff/pending, for the models it lists")
    parser.add_argument("--name", default="", help="configuration name of the pending rows")
    arguments = parser.parse_args(argv)

    try:
        try:
            folder, header, netlist, vdd = bench_environment()
        except PlaybackError as error:
            raise StageError(str(error)) from None
        result = measure(arguments.lib, arguments.cell, arguments.cases, arguments.kit,
                         folder, header, netlist, vdd, arguments.models, arguments.pending,
                         arguments.name)
        write_tables(folder, result)
    except StageError as error:
        print(f"stage: {error}", file=sys.stderr)
        return 1

    worst = worst_replay(result.outcomes)
    print(f"# worst replay gap: case {worst.case.name}, {worst.replay_gap * 1e3:.4f} mV",
          file=sys.stderr)
    print(f"# lumped case {result.lumped['case']}: {result.lumped['rip_lumped'] * 1e3:.1f} mV "
          f"against {result.lumped['rip_direct'] * 1e3:.1f} mV direct", file=sys.stderr)
    for finding in result.findings:
        print(f"# finding: {finding.line()}", file=sys.stderr)
    for outcome in result.outcomes:
        if outcome.failure is not None:
            print(f"# {outcome.failure}", file=sys.stderr)
        if outcome.predicted is not None and abs(outcome.prediction_error) > PREDICTION_BOUND:
            print(f"# prediction miss: case {outcome.case.name} pin {outcome.case.pin} "
                  f"{state_name(outcome.case.state)}, {outcome.prediction_error * 1e3:+.2f} mV",
                  file=sys.stderr)
    keys = ["cases", "near_flip", "bands_missing", "loads_short", "pairs", "replay_worst_mv",
            "replay_over", "lumped_ratio", "lumped_ratio_cc_doubled", "lumped_ratio_cc_halved",
            "sweep_findings", "sweep_steps", "transients"]
    if arguments.models:
        keys += ["predict_cases", "predict_failed", "predict_worst_mv", "predict_over",
                 "models_unlisted", "models_listed_written"]
    for key in keys:
        value = result.figures[key]
        if value is None:
            print(f"stage: no case was predicted, so {key} has no value", file=sys.stderr)
            return 1
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
