# ------------------------------------------------------------------------------------------
# bench.py - what the signoff benches share: cell facts, sessions, results
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from irna import templates
from irna.liberty.function import Function
from irna.liberty.header import LibertyError
from irna.liberty.reader import read_library
from irna.spice import Runner, SpiceError
from irna.table import Table2D

NOISE_KINDS = ("low", "high", "below_low", "above_high")
GROUND_PORTS = ("VGND", "VNB")
SUPPLY_PORTS = ("VPWR", "VPB")

# Bench decks end their result file with this line
CLOSING = "end"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Liberty and netlist
# ------------------------------------------------------------------------------------------

@dataclass
class CellFacts:
    name: str
    function: Function
    inputs: list[str]
    output: str
    pins: dict
    tables: list[tuple[str, str, Table2D]]


def library_cell(lib_path: Path, cell_name: str):
    """The cell's view in a written Liberty, read back."""
    if not lib_path.is_file():
        raise BenchError(f"Liberty not found: {lib_path}")
    try:
        library = read_library(lib_path)
    except LibertyError as error:
        raise BenchError(f"cannot read Liberty {lib_path}: {error}") from None
    if cell_name not in library.cells:
        raise BenchError(f"cell {cell_name} not in {lib_path}")
    return library.cells[cell_name]


def read_cell(lib_path: Path, cell_name: str) -> CellFacts:
    cell = library_cell(lib_path, cell_name)

    inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
    outputs = [name for name, pin in cell.pins.items() if pin.direction == "output"]
    if len(outputs) != 1:
        raise BenchError(f"{cell_name}: a bench needs one output pin, found "
                         f"{', '.join(outputs) or 'none'}")
    if not cell.function:
        raise BenchError(f"{cell_name}: no function in {lib_path}")
    try:
        function = Function(cell.function)
    except LibertyError as error:
        raise BenchError(f"{cell_name}: {error}") from None
    unknown = [name for name in function.names if name not in inputs]
    if unknown:
        raise BenchError(f"{cell_name}: function '{cell.function}' names "
                         f"{', '.join(unknown)}, which are not input pins")

    tables = []
    for related, timing in cell.timing.items():
        for kind in NOISE_KINDS:
            table = timing.tables.get(f"noise_immunity_{kind}")
            if table is None:
                continue
            if related not in inputs:
                raise BenchError(f"{cell_name}: noise table related to {related}, "
                                 f"which is not an input")
            tables.append((related, kind, table))
    return CellFacts(cell_name, function, inputs, outputs[0], dict(cell.pins), tables)


def cell_on_netlist(lib_path: Path, cell: str, header: Path,
                    netlist: Path) -> tuple[CellFacts, list[str]]:
    """The written cell's facts and its subckt's port nodes, with the SPICE header there."""
    facts = read_cell(lib_path, cell)
    nodes = port_nodes(subckt_ports(netlist, cell), facts)
    if not header.is_file():
        raise BenchError(f"SPICE header not found: {header}")
    return facts, nodes


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    if not netlist.is_file():
        raise BenchError(f"netlist not found: {netlist}")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{netlist} holds no .subckt {cell}")


def port_nodes(ports: list[str], facts: CellFacts) -> list[str]:
    nodes = []
    for port in ports:
        if port in GROUND_PORTS:
            nodes.append("vgnd")
        elif port in SUPPLY_PORTS:
            nodes.append("vpwr")
        elif port in facts.inputs or port == facts.output:
            nodes.append(port.lower())
        else:
            raise BenchError(f"{facts.name}: subckt port {port} is neither a Liberty pin "
                             f"nor a supply")
    for pin in facts.inputs + [facts.output]:
        if pin not in ports:
            raise BenchError(f"{facts.name}: Liberty pin {pin} is not a subckt port")
    return nodes


# ------------------------------------------------------------------------------------------
# Sessions and results
# ------------------------------------------------------------------------------------------

def render(template: str, **values) -> str:
    try:
        return templates.render(template, **values)
    except templates.TemplateValueError as error:
        raise BenchError(str(error)) from None


def session(runner: Runner, stem: str, deck: str) -> list[tuple[str, dict]]:
    """Runs a bench deck that writes STEM.txt in the runner's folder; its records."""
    results = f"{stem}.txt"
    origin = f"ngspice on {runner.run_dir / stem}.sp"
    try:
        text = runner.outputs(deck, [], [results], origin, stem)[results]
    except SpiceError as error:
        raise BenchError(str(error)) from None
    return parse_records(text, str(runner.run_dir / results))


def bench_runner(folder: Path, build: Path | None = None) -> Runner:
    """A bench runs its decks in its own folder. With a build folder its sessions are kept
    in build/cache, else it keeps no cache."""
    return Runner(build=build, folder=folder, use_cache=build is not None)


def parse_records(text: str, origin: str) -> list[tuple[str, dict]]:
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[-1].strip() != CLOSING:
        raise BenchError(f"{origin}: closing line '{CLOSING}' missing")
    records = []
    for line in lines[:-1]:
        words = line.split()
        fields = {}
        for word in words[1:]:
            key, sep, value = word.partition("=")
            if not sep:
                raise BenchError(f"{origin}: unparsed result line: {line.strip()!r}")
            fields[key] = value
        records.append((words[0], fields))
    return records


def number_field(fields: dict, key: str, origin: str) -> float:
    if key not in fields:
        raise BenchError(f"{origin}: result line lacks {key}")
    try:
        value = float(fields[key])
    except ValueError:
        raise BenchError(f"{origin}: {key} is not a number: {fields[key]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{origin}: {key} is {fields[key]}")
    return value


# ------------------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------------------

def bench_environment() -> tuple[Path, Path, Path, float]:
    """Run folder, SPICE header, netlist and supply that signoff gives a bench command."""
    settings = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"environment variable {key} is not set")
        settings[key] = os.environ[key]
    try:
        vdd = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {settings['SIGNOFF_VDD']!r}") from None
    return (Path(settings["SIGNOFF_DIR"]), Path(settings["SIGNOFF_HEADER"]),
            Path(settings["SIGNOFF_NETLIST"]), vdd)
