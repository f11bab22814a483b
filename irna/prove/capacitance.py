# ------------------------------------------------------------------------------------------
# capacitance.py - pin capacitance read by a charge integrator
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

from irna.liberty.header import LibertyError
from irna.cell import state_name
from irna.liberty.function import sensitising_states
from irna.prove.bench import (BenchError, bench_environment, bench_runner, cell_on_netlist,
                              library_cell, number_field, render, session)

# Input ramp: the slowest input transition of the delay tables, 1.5 ns from 20% to 80%
RAMP_SLEW = 1.5e-9
RAMP_SPAN = 0.6
START = 100e-12
TAIL = 100e-12
STEP = 0.5e-12
FAR = 1.0

# The window opens where the pin passes Liberty NCX's opening capacitance threshold (percent
# of vdd) and closes where the cell's output crosses its delay threshold
OPEN_RISE_PCT = 0.5
OPEN_FALL_PCT = 99.5
CLOSE_OUTPUT_PCT = 50.0

# Load on the output: the least load of every delay table, the characteriser's load for pin
# capacitance. It is the bench's own number, not read from the Liberty under test, so that a
# Liberty written in the wrong unit does not move the measurement.
LOAD = 0.5e-15

# The integrator reads 1 V for each fC. Its leak resistor gives the node a DC path and
# takes less than 0.01% of the charge over a window.
INTEGRATOR = 1e-15
LEAK = 1e9

EDGES = ("rise", "fall")


class CapacitanceError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------------------

def window_opens(edge: str, vdd: float) -> float:
    """Pin voltage (V) at which the window of an input edge opens."""
    if edge == "rise":
        return OPEN_RISE_PCT / 100 * vdd
    if edge == "fall":
        return OPEN_FALL_PCT / 100 * vdd
    raise CapacitanceError(f"edge '{edge}' is neither rise nor fall")


def ramp_end() -> float:
    """Time (s) at which the input ramp reaches its rail."""
    return START + RAMP_SLEW / RAMP_SPAN


def ramp_levels(edge: str, vdd: float) -> tuple[float, float]:
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------

def window_capacitance(charge: float, opens: float, closes: float) -> float:
    """Charge into the pin (C) over the voltage it moved in the window (V at its ends)."""
    value = charge / (closes - opens)
    if not value > 0:
        raise CapacitanceError(f"{charge:g} C over {opens:g} V to {closes:g} V gives "
                               f"{value:g} F, not a positive capacitance")
    return value


def error_pct(measured: float, written: float) -> float:
    if not written > 0:
        raise CapacitanceError(f"written capacitance {written:g} F is not positive")
    return 100 * (measured / written - 1)


def split(rise: float, fall: float) -> float:
    """rise / fall - 1."""
    if not fall > 0:
        raise CapacitanceError(f"fall capacitance {fall:g} F is not positive")
    return rise / fall - 1


def split_ratio(written: float, measured: float) -> float:
    """|written split - measured split| over half of the measured split."""
    if measured == 0:
        raise CapacitanceError("the measured split is exactly 0, so no written split can be "
                               "judged against half of it")
    return abs(written - measured) / (abs(measured) / 2)


@dataclass
class PinResult:
    pin: str
    edge: str
    measured: float
    written: float
    states: int

    @property
    def error(self) -> float:
        return error_pct(self.measured, self.written)


@dataclass
class PinSplit:
    pin: str
    measured: float
    written: float

    @property
    def ratio(self) -> float:
        return split_ratio(self.written, self.measured)


def worst(results: list[PinResult], edge: str) -> PinResult:
    own = [result for result in results if result.edge == edge]
    if not own:
        raise CapacitanceError(f"no {edge} capacitance was measured")
    return max(own, key=lambda result: abs(result.error))


def splits_of(results: list[PinResult]) -> list[PinSplit]:
    by_pin: dict = {}
    for result in results:
        by_pin.setdefault(result.pin, {})[result.edge] = result
    found = []
    for pin, edges in sorted(by_pin.items()):
        missing = [edge for edge in EDGES if edge not in edges]
        if missing:
            raise CapacitanceError(f"pin {pin} has no {' or '.join(missing)} capacitance")
        found.append(PinSplit(pin, split(edges["rise"].measured, edges["fall"].measured),
                              split(edges["rise"].written, edges["fall"].written)))
    return found


def worst_split(splits: list[PinSplit]) -> PinSplit:
    if not splits:
        raise CapacitanceError("no pin has a split to judge")
    return max(splits, key=lambda item: item.ratio)


def figures(results: list[PinResult]) -> dict:
    splits = splits_of(results)
    return {"rise_error_pct": abs(worst(results, "rise").error),
            "fall_error_pct": abs(worst(results, "fall").error),
            "split_ratio": worst_split(splits).ratio,
            "pins": len(splits)}


def pin_results(records: list[tuple[str, dict]], written: dict, vdd: float,
                origin: str) -> list[PinResult]:
    """Mean over states per pin and edge, as the written value is, against the Liberty."""
    found: dict = {}
    for tag, fields in records:
        if tag != "run":
            raise CapacitanceError(f"{origin}: unexpected result line '{tag}'")
        for key in ("pin", "state", "edge"):
            if key not in fields:
                raise CapacitanceError(f"{origin}: result line lacks {key}")
        edge = fields["edge"]
        if edge not in EDGES:
            raise CapacitanceError(f"{origin}: edge '{edge}' is neither rise nor fall")
        key = (fields["pin"], edge)
        if key not in written:
            raise CapacitanceError(f"{origin}: pin {key[0]} has no written {edge}_capacitance")
        where = f"{origin}: pin {key[0]} state {fields['state']} {edge}"
        try:
            opens = number_field(fields, "from_ps", origin) * 1e-12
            closes = number_field(fields, "to_ps", origin) * 1e-12
            level = number_field(fields, "to_mv", origin) * 1e-3
            charge = number_field(fields, "charge_fc", origin) * 1e-15
            stop = number_field(fields, "tstop_ps", origin)
            end = number_field(fields, "tend_ps", origin)
        except BenchError as error:
            raise CapacitanceError(str(error)) from None
        # Both are echoed with six digits, so one part in 1e5 is allowed
        if end < stop * (1 - 1e-5):
            raise CapacitanceError(f"{where}: transient stopped at {end} ps of {stop} ps")
        if not closes > opens:
            raise CapacitanceError(f"{where}: window closes at {closes:g} s, not after it "
                                   f"opens at {opens:g} s")
        moved = (level - window_opens(edge, vdd)) * (1 if edge == "rise" else -1)
        if not moved > 0:
            raise CapacitanceError(f"{where}: the pin stood at {level:g} V when the output "
                                   f"crossed, not past {window_opens(edge, vdd):g} V")
        if not closes < ramp_end():
            raise CapacitanceError(f"{where}: the output crossed at {closes:g} s, after the "
                                   f"input ramp ended at {ramp_end():g} s")
        try:
            found.setdefault(key, []).append(window_capacitance(charge, window_opens(edge, vdd),
                                                                level))
        except CapacitanceError as error:
            raise CapacitanceError(f"{where}: {error}") from None

    missing = sorted(set(written) - set(found))
    if missing:
        raise CapacitanceError(f"{origin}: no measurement for {missing}")
    return [PinResult(pin, edge, sum(values) / len(values), written[(pin, edge)], len(values))
            for (pin, edge), values in sorted(found.items())]


# ------------------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------------------

def written_values(lib_path: Path, cell: str) -> dict:
    """(pin, edge) -> written capacitance in F."""
    try:
        view = library_cell(lib_path, cell)
    except BenchError as error:
        raise CapacitanceError(str(error)) from None

    try:
        written = view.input_capacitance()
    except LibertyError as error:
        raise CapacitanceError(f"{cell} {error} in {lib_path}") from None
    if not written:
        raise CapacitanceError(f"{cell}: no input capacitance in {lib_path}")
    return written


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------

def tasks_of(inputs: list[str], states: dict[str, list[dict]], vdd: float) -> list[dict]:
    edge_time = RAMP_SLEW / RAMP_SPAN
    tasks = []
    for pin, pin_states in states.items():
        for state in pin_states:
            levels = {name.lower(): vdd * state[name] for name in inputs if name != pin}
            for edge in EDGES:
                begin, end = ramp_levels(edge, vdd)
                tasks.append({"pin": pin, "node": pin.lower(), "state": state_name(state),
                              "edge": edge, "levels": levels,
                              "ramp": [0.0, begin, START, begin, START + edge_time, end, FAR, end],
                              "opens": window_opens(edge, vdd),
                              "closes": CLOSE_OUTPUT_PCT / 100 * vdd})
    return tasks


def measure(lib_path: Path, cell: str, folder: Path, header: Path,
            netlist: Path, vdd: float) -> list[PinResult]:
    try:
        facts, nodes = cell_on_netlist(lib_path, cell, header, netlist)
    except BenchError as error:
        raise CapacitanceError(str(error)) from None
    written = written_values(lib_path, cell)

    states = {pin: sensitising_states(facts.function, pin, facts.inputs) for pin in facts.inputs}
    for pin, pin_states in states.items():
        if not pin_states:
            raise CapacitanceError(f"{cell}: pin {pin} has no sensitising state in "
                                   f"'{facts.function.text}'")
    missing = [pin for pin in facts.inputs if (pin, "rise") not in written]
    if missing:
        raise CapacitanceError(f"{cell}: no written capacitance for {missing}")
    tasks = tasks_of(facts.inputs, states, vdd)
    records = run_tasks(folder, header, netlist, cell, nodes, facts.output, facts.inputs, LOAD,
                        tasks, vdd)
    return pin_results(records, written, vdd, str(folder / "capacitance.txt"))


def run_tasks(folder: Path, header: Path, netlist: Path, cell: str, nodes: list[str],
              output: str, inputs: list[str], load: float, tasks: list[dict],
              vdd: float) -> list[tuple[str, dict]]:
    stop = START + RAMP_SLEW / RAMP_SPAN + TAIL
    try:
        deck = render(
            "capacitance.sp.j2", header=header.resolve(), netlist=netlist.resolve(), cell=cell,
            nodes=nodes, vdd=vdd, output=output.lower(), inputs=[pin.lower() for pin in inputs],
            load=load, tasks=tasks, integrator=INTEGRATOR, leak=LEAK, step=STEP, stop=stop,
            far=FAR, results="capacitance.txt")
        records = session(bench_runner(folder), "capacitance", deck)
    except BenchError as error:
        raise CapacitanceError(str(error)) from None
    if len(records) != len(tasks):
        raise CapacitanceError(f"{folder / 'capacitance.txt'}: {len(records)} results for "
                               f"{len(tasks)} runs")
    return records


def write_table(path: Path, results: list[PinResult]) -> None:
    splits = {item.pin: item for item in splits_of(results)}
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin", "edge", "states", "measured_ff", "written_ff", "error_pct",
                         "measured_split_pct", "written_split_pct", "split_ratio"])
        for result in results:
            pin_split = splits[result.pin]
            writer.writerow([result.pin, result.edge, result.states,
                             f"{result.measured * 1e15:.4f}", f"{result.written * 1e15:.4f}",
                             f"{result.error:.2f}", f"{100 * pin_split.measured:.2f}",
                             f"{100 * pin_split.written:.2f}", f"{pin_split.ratio:.3f}"])


# ------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.prove.capacitance",
                                     description="Check a cell's written rise and fall pin "
                                                 "capacitance with a charge integrator.")
    parser.add_argument("--lib", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args(argv)

    try:
        try:
            folder, header, netlist, vdd = bench_environment()
        except BenchError as error:
            raise CapacitanceError(str(error)) from None
        results = measure(arguments.lib, arguments.cell, folder, header, netlist, vdd)
        found = figures(results)
        splits = splits_of(results)
        write_table(folder / "capacitance.csv", results)
    except CapacitanceError as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(f"# {result.pin} {result.edge}: {result.measured * 1e15:.4f} fF measured, "
              f"{result.written * 1e15:.4f} fF written, {result.error:+.2f} %", file=sys.stderr)
    for item in splits:
        print(f"# {item.pin} split: {100 * item.measured:+.2f} % measured, "
              f"{100 * item.written:+.2f} % written, ratio {item.ratio:.3f}", file=sys.stderr)
    print(f"rise_error_pct = {found['rise_error_pct']:.3f}")
    print(f"fall_error_pct = {found['fall_error_pct']:.3f}")
    print(f"split_ratio = {found['split_ratio']:.4f}")
    print(f"pins = {found['pins']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
