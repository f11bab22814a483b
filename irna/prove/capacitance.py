# ------------------------------------------------------------------------------------------
# capacitance.py - pin capacitance from a step through a resistor
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from irna.liberty.header import LibertyError
from irna.liberty.reader import read_library
from irna.prove.playback import (PlaybackError, bench_environment, environment, number_field,
                                 port_nodes, read_cell, run_session, sensitising_states,
                                 state_name, subckt_ports)

# The series resistor charges a linear pin of the written capacitance from 20% to 80% in
# the 100 ps of the ramp that measured the written value. t_50 depends on R wherever the
# pin's capacitance depends on its voltage, so the two methods run at the same speed.
RAMP_SLEW = 100e-12
TIME_CONSTANT = RAMP_SLEW / math.log(4)
SIDE_RESISTANCE = 1.0
START = 100e-12
EDGE = 1e-12
STEP = 1e-12
STOP = 10e-9
FAR = 1.0

EDGES = ("rise", "fall")


class CapacitanceError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------

def capacitance(t50: float, resistance: float) -> float:
    """C of a linear RC charge that reaches half its swing after t50."""
    if not t50 > 0:
        raise CapacitanceError(f"t_50 of {t50:g} s is not positive")
    return t50 / (resistance * math.log(2))


def error_pct(measured: float, written: float) -> float:
    if not written > 0:
        raise CapacitanceError(f"written capacitance {written:g} F is not positive")
    return 100 * (measured / written - 1)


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


def worst(results: list[PinResult], edge: str) -> PinResult:
    own = [result for result in results if result.edge == edge]
    if not own:
        raise CapacitanceError(f"no {edge} capacitance was measured")
    return max(own, key=lambda result: abs(result.error))


def resistance_for(written: float) -> float:
    if not written > 0:
        raise CapacitanceError(f"written capacitance {written:g} F is not positive")
    return TIME_CONSTANT / written


def pin_results(records: list[tuple[str, dict]], written: dict, origin: str) -> list[PinResult]:
    """Mean over states per pin and edge, as the written value is, against the Liberty."""
    found: dict = {}
    for tag, fields in records:
        if tag != "run":
            raise CapacitanceError(f"{origin}: unexpected result line '{tag}'")
        for key in ("pin", "state", "edge"):
            if key not in fields:
                raise CapacitanceError(f"{origin}: result line lacks {key}")
        if fields["edge"] not in EDGES:
            raise CapacitanceError(f"{origin}: edge '{fields['edge']}' is neither rise nor fall")
        key = (fields["pin"], fields["edge"])
        if key not in written:
            raise CapacitanceError(f"{origin}: pin {key[0]} has no written {key[1]}_capacitance")
        try:
            t50 = number_field(fields, "t50_fs", origin) * 1e-15
        except PlaybackError as error:
            raise CapacitanceError(str(error)) from None
        found.setdefault(key, []).append(capacitance(t50, resistance_for(written[key])))

    results = []
    for (pin, edge), values in sorted(found.items()):
        results.append(PinResult(pin, edge, sum(values) / len(values), written[(pin, edge)],
                                 len(values)))
    missing = sorted(set(written) - set(found))
    if missing:
        raise CapacitanceError(f"{origin}: no measurement for {missing}")
    return results


# ------------------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------------------

def written_values(lib_path: Path, cell: str) -> tuple[dict, float]:
    """(pin, edge) -> written capacitance in F, and the least load of the delay tables."""
    try:
        library = read_library(lib_path)
    except LibertyError as error:
        raise CapacitanceError(f"cannot read Liberty {lib_path}: {error}") from None
    if cell not in library.cells:
        raise CapacitanceError(f"cell {cell} not in {lib_path}")
    view = library.cells[cell]

    written = {}
    for name, pin in view.pins.items():
        if pin.direction != "input":
            continue
        for edge in EDGES:
            value = getattr(pin, f"{edge}_capacitance")
            if value is None:
                raise CapacitanceError(f"{cell} pin {name}: no {edge}_capacitance in {lib_path}")
            written[(name, edge)] = value
    loads = [float(timing.tables[group].index_2[0]) for timing in view.timing.values()
             for group in ("cell_rise", "cell_fall") if group in timing.tables]
    if not written or not loads:
        raise CapacitanceError(f"{cell}: no input capacitance or delay table in {lib_path}")
    return written, min(loads)


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------

def tasks_of(inputs: list[str], states: dict[str, list[dict]], vdd: float,
             written: dict) -> list[dict]:
    tasks = []
    for pin, pin_states in states.items():
        for state in pin_states:
            levels = {name.lower(): vdd * state[name] for name in inputs if name != pin}
            for edge in EDGES:
                start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                tasks.append({"pin": pin, "node": pin.lower(), "state": state_name(state),
                              "edge": edge, "levels": levels, "start_level": start,
                              "end_level": end,
                              "resistance": resistance_for(written[(pin, edge)])})
    return tasks


def measure(lib_path: Path, cell: str, folder: Path, header: Path,
            netlist: Path, vdd: float) -> list[PinResult]:
    try:
        facts = read_cell(lib_path, cell)
        nodes = port_nodes(subckt_ports(netlist, cell), facts)
    except PlaybackError as error:
        raise CapacitanceError(str(error)) from None
    if not header.is_file():
        raise CapacitanceError(f"SPICE header not found: {header}")
    written, load = written_values(lib_path, cell)

    states = {pin: sensitising_states(facts.function, pin, facts.inputs) for pin in facts.inputs}
    for pin, pin_states in states.items():
        if not pin_states:
            raise CapacitanceError(f"{cell}: pin {pin} has no sensitising state in "
                                   f"'{facts.function.text}'")
    missing = [pin for pin in facts.inputs if (pin, "rise") not in written]
    if missing:
        raise CapacitanceError(f"{cell}: no written capacitance for {missing}")
    tasks = tasks_of(facts.inputs, states, vdd, written)
    records = run_tasks(folder, header, netlist, cell, nodes, facts.output, facts.inputs, load,
                        tasks, vdd)
    return pin_results(records, written, str(folder / "capacitance.txt"))


def run_tasks(folder: Path, header: Path, netlist: Path, cell: str, nodes: list[str],
              output: str, inputs: list[str], load: float, tasks: list[dict],
              vdd: float) -> list[tuple[str, dict]]:
    deck = environment().get_template("capacitance.sp.j2").render(
        header=header.resolve(), netlist=netlist.resolve(), cell=cell, nodes=nodes, vdd=vdd,
        output=output.lower(), inputs=[pin.lower() for pin in inputs], load=load, tasks=tasks,
        series=SIDE_RESISTANCE, start=START, edge=EDGE, step=STEP, stop=STOP, far=FAR,
        results="capacitance.txt")
    try:
        records = run_session(folder, "capacitance", deck)
    except PlaybackError as error:
        raise CapacitanceError(str(error)) from None
    if len(records) != len(tasks):
        raise CapacitanceError(f"{folder / 'capacitance.txt'}: {len(records)} results for "
                               f"{len(tasks)} runs")
    return records


def write_table(path: Path, results: list[PinResult]) -> None:
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin", "edge", "states", "measured_ff", "written_ff", "error_pct"])
        for result in results:
            writer.writerow([result.pin, result.edge, result.states,
                             f"{result.measured * 1e15:.4f}", f"{result.written * 1e15:.4f}",
                             f"{result.error:.2f}"])


# ------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.prove.capacitance",
                                     description="Check a cell's written pin capacitance by "
                                                 "charging each pin through a resistor.")
    parser.add_argument("--lib", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args(argv)

    try:
        try:
            folder, header, netlist, vdd = bench_environment()
        except PlaybackError as error:
            raise CapacitanceError(str(error)) from None
        results = measure(arguments.lib, arguments.cell, folder, header, netlist, vdd)
        write_table(folder / "capacitance.csv", results)
        rise, fall = worst(results, "rise"), worst(results, "fall")
    except CapacitanceError as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(f"# {result.pin} {result.edge}: {result.measured * 1e15:.4f} fF measured, "
              f"{result.written * 1e15:.4f} fF written, {result.error:+.2f} %", file=sys.stderr)
    print(f"rise_error_pct = {abs(rise.error):.3f}")
    print(f"fall_error_pct = {abs(fall.error):.3f}")
    print(f"pins = {len({result.pin for result in results})}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
