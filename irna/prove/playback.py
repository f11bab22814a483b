# ------------------------------------------------------------------------------------------
# playback.py - replays Liberty noise tables against direct simulation
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from irna import pending as pendingmod
from irna.cell import state_name
from irna.liberty.function import sensitising_states
from irna.prove.bench import (NOISE_KINDS, BenchError, CellFacts, bench_environment,
                              bench_runner, number_field, port_nodes, read_cell, render,
                              session, subckt_ports)
from irna.spice import Runner
from irna.table import Table2D

KINDS = NOISE_KINDS
FRACTIONS = (0.3, 0.7)
POINTS_PER_TABLE = 6
POINTS_PER_STEEP_TABLE = 12

START = 200e-12
FAR = 1.0
RESOLUTION = 1e-3
SETTLE_FLOOR = 1e-9
SETTLE_TIME_CONSTANTS = 10
PROBE_CURRENT = 10e-6

LEVEL_DELTA = 2e-3
LEVEL_RESOLUTION = 0.1e-3

BOUND_SHARE = 0.05
BOUND_FLOOR = 15e-3


class PlaybackError(BenchError):
    pass


# ------------------------------------------------------------------------------------------
# Glitch, points and ratio
# ------------------------------------------------------------------------------------------

def glitch_corners(start: float, width: float, edge: float) -> tuple[float, ...]:
    """Trapezoid with edges of `edge`, or a triangle with edges of `width` when width <= edge."""
    if width > edge:
        return (start, start + edge, start + width, start + width + edge)
    return (start, start + width, start + 2 * width)


def half_width(corners: tuple[float, ...]) -> float:
    rising = (corners[0] + corners[1]) / 2
    falling = (corners[-2] + corners[-1]) / 2
    return falling - rising


def position(index: np.ndarray, interval: int, fraction: float) -> float:
    low, high = float(index[interval]), float(index[interval + 1])
    # A zero first entry has no log interval; that one interval is cut linearly
    if low <= 0:
        return low + fraction * (high - low)
    return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))


def draw_points(table: Table2D, count: int, rng: np.random.Generator,
                prefer_differing: bool) -> list[tuple[float, float]]:
    last_1, last_2 = len(table.index_1) - 2, len(table.index_2) - 2
    slots = [(i, k, f1, f2) for i in range(last_1 + 1) for k in range(last_2 + 1)
             for f1 in FRACTIONS for f2 in FRACTIONS]

    # Steep intervals, whose corners spread wider than the bound, are where interpolation
    # can miss and where a wrong glitch or criterion moves the rail edge
    def differs(slot) -> bool:
        corners = table.values[slot[0]:slot[0] + 2, slot[1]:slot[1] + 2]
        return bool(corners.max() - corners.min() > bound(float(corners.min())))

    chosen: list = []

    def pick(candidates) -> bool:
        free = [slot for slot in candidates if slot not in chosen]
        if not free:
            return False
        chosen.append(free[int(rng.integers(len(free)))])
        return True

    def pick_preferring(candidates) -> None:
        if prefer_differing and pick([slot for slot in candidates if differs(slot)]):
            return
        pick(candidates)

    # Last interval of each axis
    pick_preferring([slot for slot in slots if slot[0] == last_1])
    if not any(slot[1] == last_2 for slot in chosen):
        pick_preferring([slot for slot in slots if slot[1] == last_2])

    # The rail edge at every load: the steepest interval of each load interval
    before = len(chosen)
    if prefer_differing:
        for k in range(last_2 + 1):
            spread = [float(np.ptp(table.values[i:i + 2, k:k + 2])) for i in range(last_1 + 1)]
            i = int(np.argmax(spread))
            if differs((i, k)):
                pick([slot for slot in slots if slot[0] == i and slot[1] == k])
    count += len(chosen) - before

    # Rest, half of them at least from intervals whose corners differ
    needed = math.ceil(count / 2) if prefer_differing else 0
    differing = [slot for slot in slots if differs(slot)]
    while len(chosen) < count:
        if sum(differs(slot) for slot in chosen) < needed and pick(differing):
            continue
        if not pick(slots):
            break

    return [(position(table.index_1, i, f1), position(table.index_2, k, f2))
            for i, k, f1, f2 in chosen]


@dataclass
class Point:
    pin: str
    kind: str
    width: float
    load: float
    h_table: float
    number: int = 0
    heights: dict = field(default_factory=dict)

    @property
    def h_direct(self) -> float:
        return self.heights[least_state(self.heights)]

    @property
    def worst_state(self) -> str:
        return least_state(self.heights)

    @property
    def ratio(self) -> float:
        return ratio(self.h_table, self.h_direct)


def bound(h_direct: float) -> float:
    return max(BOUND_SHARE * h_direct, BOUND_FLOOR)


def ratio(h_table: float, h_direct: float) -> float:
    return abs(h_table - h_direct) / bound(h_direct)


def worst_index(values: list[float]) -> int:
    if not values:
        raise PlaybackError("no value to pick the worst from")
    return max(range(len(values)), key=lambda i: (values[i], -i))


def least_state(heights: dict[str, float]) -> str:
    if not heights:
        raise PlaybackError("no state to pick the least height from")
    return min(heights, key=lambda name: heights[name])


@dataclass
class Bench:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    edge: float
    facts: CellFacts
    nodes: list[str]
    transients: int = 0
    width_error: float = 0.0
    runner: Runner = field(init=False)

    def __post_init__(self):
        self.runner = bench_runner(self.folder)

    def render(self, template: str, **values) -> str:
        return render(template, header=self.header, netlist=self.netlist, cell=self.facts.name,
                      nodes=self.nodes, vdd=self.vdd, output=self.facts.output.lower(), **values)

    def side_levels(self, pin: str, state: dict) -> dict:
        levels = {name: self.vdd * bit for name, bit in state.items()}
        levels[pin] = 0.0
        return {name.lower(): levels.get(name, 0.0) for name in self.facts.inputs}


# ------------------------------------------------------------------------------------------
# Input thresholds
# ------------------------------------------------------------------------------------------

@dataclass
class Levels:
    pin: str
    state: str
    vil: float
    vih: float


def measure_levels(bench: Bench, states: dict[str, list[dict]]) -> list[Levels]:
    tasks = []
    for pin, pin_states in states.items():
        for state in pin_states:
            tasks.append({"pin": pin, "node": pin.lower(), "state": state_name(state),
                          "levels": bench.side_levels(pin, state)})
    pairs = int(math.floor(bench.vdd / LEVEL_DELTA + 1e-9))
    deck = bench.render("playback_levels.sp.j2", tasks=tasks, delta=LEVEL_DELTA,
                        resolution=LEVEL_RESOLUTION, pairs=pairs, results="levels.txt")
    records = session(bench.runner, "levels", deck)

    origin = f"{bench.folder / 'levels.txt'}"
    found = []
    for tag, fields in records:
        if tag != "level":
            raise PlaybackError(f"{origin}: unexpected result line '{tag}'")
        if number_field(fields, "found", origin) != 1:
            raise PlaybackError(f"{origin}: pin {fields.get('pin')} state {fields.get('state')}: "
                                f"the transfer curve has no unity-gain pair")
        found.append(Levels(fields["pin"], fields["state"],
                            number_field(fields, "vil_mv", origin) / 1e3,
                            number_field(fields, "vih_mv", origin) / 1e3))
    if len(found) != len(tasks):
        raise PlaybackError(f"{origin}: {len(found)} level lines for {len(tasks)} states")
    return found


def pin_thresholds(levels: list[Levels], pin: str) -> tuple[float, float]:
    """Least VIL and greatest VIH over the pin's states."""
    own = [entry for entry in levels if entry.pin == pin]
    if not own:
        raise PlaybackError(f"no input thresholds for pin {pin}")
    return min(entry.vil for entry in own), max(entry.vih for entry in own)


# ------------------------------------------------------------------------------------------
# Glitch heights
# ------------------------------------------------------------------------------------------

def held_high(kind: str) -> bool:
    return kind in ("high", "above_high")


def glitch_direction(kind: str) -> int:
    return 1 if kind in ("low", "above_high") else -1


def check_transient(fields: dict, thresholds: tuple[float, float], origin: str) -> float:
    """Checks one transient's record and gives its glitch width error in s."""
    where = f"{origin}: point {fields.get('point')} at {fields.get('h_mv')} mV"
    stop = number_field(fields, "tstop_ps", origin)
    end = number_field(fields, "tend_ps", origin)
    # Both are echoed with six digits, so one part in 1e5 is allowed
    if end < stop * (1 - 1e-5):
        raise PlaybackError(f"{where}: transient stopped at {end} ps of {stop} ps")

    # The output must start on the side the Liberty function gives
    start = number_field(fields, "start_mv", origin) / 1e3
    if number_field(fields, "high", origin) == 1:
        if start <= thresholds[1]:
            raise PlaybackError(f"{where}: output starts at {start} V, not above VIH "
                                f"{thresholds[1]} V")
    elif start >= thresholds[0]:
        raise PlaybackError(f"{where}: output starts at {start} V, not below VIL "
                            f"{thresholds[0]} V")
    return abs(number_field(fields, "werr_fs", origin)) * 1e-15


def measure_heights(bench: Bench, pin: str, state: dict, points: list[Point],
                    thresholds: tuple[float, float]) -> None:
    name = state_name(state)
    blocks = []
    for kind in KINDS:
        chosen = [point for point in points if point.kind == kind]
        if not chosen:
            continue
        pin_bit = 1 if held_high(kind) else 0
        corners = [glitch_corners(START, point.width, bench.edge) for point in chosen]
        blocks.append({
            "kind": kind,
            "base": bench.vdd * pin_bit,
            "sign": glitch_direction(kind),
            "out_high": bench.facts.function({**state, pin: pin_bit}),
            "numbers": [point.number for point in chosen],
            "widths": [point.width for point in chosen],
            "loads": [point.load for point in chosen],
            "rise_ends": [corner[1] for corner in corners],
            "fall_starts": [corner[-2] for corner in corners],
            "fall_ends": [corner[-1] for corner in corners],
            "triangles": [int(len(corner) == 3) for corner in corners],
            "max_steps": [min(bench.edge, point.width) / 2 for point in chosen],
        })
    stem = f"glitch_{pin}_{name}"
    deck = bench.render("playback_glitch.sp.j2", pin=pin, node=pin.lower(), state=name,
                        levels=bench.side_levels(pin, state), blocks=blocks, start=START,
                        far=FAR, resolution=RESOLUTION, settle_floor=SETTLE_FLOOR,
                        settle_constants=SETTLE_TIME_CONSTANTS, probe=PROBE_CURRENT,
                        vil=thresholds[0], vih=thresholds[1], results=f"{stem}.txt")
    records = session(bench.runner, stem, deck)
    origin = str(bench.folder / f"{stem}.txt")

    by_number = {point.number: point for point in points}
    for tag, fields in records:
        if tag == "tran":
            error = check_transient(fields, thresholds, origin)
            bench.width_error = max(bench.width_error, error)
            bench.transients += 1
        elif tag == "height":
            number = int(number_field(fields, "point", origin))
            if number not in by_number:
                raise PlaybackError(f"{origin}: height for unknown point {number}")
            by_number[number].heights[name] = number_field(fields, "h_mv", origin) / 1e3
        elif tag != "rout":
            raise PlaybackError(f"{origin}: unexpected result line '{tag}'")
    missing = [point.number for point in points if name not in point.heights]
    if missing:
        raise PlaybackError(f"{origin}: no height for points {missing}")


# ------------------------------------------------------------------------------------------
# Tables written and listed
# ------------------------------------------------------------------------------------------

def listed_tables(pending: Path, name: str, cell: str) -> set[tuple[str, str]]:
    """(pin, kind) of the cell's noise tables that the pending list leaves out for the
    configuration `name`."""
    try:
        items = pendingmod.left_out(pendingmod.read(pending), "noise", name)
    except pendingmod.PendingError as error:
        raise PlaybackError(str(error)) from None
    found: set[tuple[str, str]] = set()
    for item in items:
        owner, pin, kind = item.split("/")
        if kind not in KINDS:
            raise PlaybackError(f"{pending}: row for {item} names kind {kind}, not one of "
                                f"{', '.join(KINDS)}")
        if owner == cell:
            found.add((pin, kind))
    return found


@dataclass
class Accounting:
    required: set
    written: set
    listed: set

    @property
    def unlisted(self) -> set:
        return self.required - self.written - self.listed

    @property
    def listed_written(self) -> set:
        return self.written & self.listed

    @property
    def points_floor(self) -> int:
        return POINTS_PER_TABLE * len(self.written)


def account(facts: CellFacts, pins: list[str] | None, listed: set) -> Accounting:
    """The tables the cell must have against those written and those listed."""
    wanted = pins if pins is not None else facts.inputs
    unknown = [pin for pin in wanted if pin not in facts.inputs]
    if unknown:
        raise PlaybackError(f"{facts.name}: pins {unknown} are not input pins")
    required = {(pin, kind) for pin in wanted for kind in KINDS}
    stray = sorted(listed - required)
    if stray:
        raise PlaybackError(f"{facts.name}: the pending list leaves out tables that the cell "
                            f"is not asked to have: {stray}")
    written = {(pin, kind) for pin, kind, _ in facts.tables}
    return Accounting(required, written, listed)


# ------------------------------------------------------------------------------------------
# Playback
# ------------------------------------------------------------------------------------------

def draw_all(facts: CellFacts, seed: int) -> list[Point]:
    rng = np.random.default_rng(seed)
    points = []
    for pin, kind, table in facts.tables:
        steep = kind in ("low", "high")
        count = POINTS_PER_STEEP_TABLE if steep else POINTS_PER_TABLE
        for width, load in draw_points(table, count, rng, steep):
            points.append(Point(pin, kind, width, load, table(width, load), len(points)))
    return points


def write_points(path: Path, points: list[Point]) -> None:
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin", "kind", "width_ps", "load_ff", "h_table_v", "h_direct_v",
                         "ratio", "worst_state"])
        for point in points:
            writer.writerow([point.pin, point.kind, f"{point.width * 1e12:.4f}",
                             f"{point.load * 1e15:.4f}", f"{point.h_table:.4f}",
                             f"{point.h_direct:.4f}", f"{point.ratio:.4f}", point.worst_state])


def write_levels(path: Path, levels: list[Levels], facts: CellFacts) -> None:
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin", "state", "vil_v", "vih_v", "liberty_vil_v", "liberty_vih_v"])
        for entry in levels:
            pin = facts.pins[entry.pin]
            writer.writerow([entry.pin, entry.state, f"{entry.vil:.4f}", f"{entry.vih:.4f}",
                             liberty_level(pin.vil), liberty_level(pin.vih)])


def liberty_level(value) -> str:
    return "" if value is None else f"{value:.4f}"


def playback(lib_path: Path, cell: str, seed: int, edge: float, folder: Path, header: Path,
             netlist: Path, vdd: float, listed: set | None = None,
             pins: list[str] | None = None) -> dict:
    facts = read_cell(lib_path, cell)
    tables = account(facts, pins, listed or set())
    figures = {"tables": len(tables.written), "listed": len(tables.listed),
               "unlisted": len(tables.unlisted), "listed_written": len(tables.listed_written),
               "unlisted_names": sorted(tables.unlisted)}
    if not header.is_file():
        raise PlaybackError(f"SPICE header not found: {header}")
    nodes = port_nodes(subckt_ports(netlist, cell), facts)
    points = draw_all(facts, seed)
    if not points and tables.written:
        raise PlaybackError(f"{cell}: no point was drawn from {len(tables.written)} tables")
    if not points:
        # Every table the cell must have is left out or missing; nothing to play back
        write_points(folder / "playback.csv", [])
        return dict(figures, worst_ratio=0.0, points=0, points_short=0, width_error_ps=0.0,
                    transients=0)

    bench = Bench(folder, header.resolve(), netlist.resolve(), vdd, edge, facts, nodes)
    pins = [pin for pin in facts.inputs if any(point.pin == pin for point in points)]
    states = {pin: sensitising_states(facts.function, pin, facts.inputs) for pin in pins}
    for pin, pin_states in states.items():
        if not pin_states:
            raise PlaybackError(f"{cell}: pin {pin} has noise tables but no sensitising state "
                                f"in '{facts.function.text}'")

    levels = measure_levels(bench, states)
    write_levels(folder / "playback_levels.csv", levels, facts)
    for pin in pins:
        thresholds = pin_thresholds(levels, pin)
        own = [point for point in points if point.pin == pin]
        for state in states[pin]:
            measure_heights(bench, pin, state, own, thresholds)

    write_points(folder / "playback.csv", points)
    return dict(figures,
                worst_ratio=points[worst_index([point.ratio for point in points])].ratio,
                points=len(points), points_short=max(0, tables.points_floor - len(points)),
                width_error_ps=bench.width_error * 1e12, transients=bench.transients)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.prove.playback",
                                     description="Play a cell's Liberty noise tables back "
                                                 "against direct simulation.")
    parser.add_argument("--lib", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--edge", type=float, default=20e-12)
    parser.add_argument("--pending", required=True, type=Path,
                        help="the list of open items, which names each left-out table")
    parser.add_argument("--name", required=True,
                        help="configuration name that the pending rows are matched against")
    parser.add_argument("--pins", help="comma-separated pins whose tables the cell must have "
                                       "(default: every input pin)")
    arguments = parser.parse_args(argv)

    try:
        pins = arguments.pins.split(",") if arguments.pins else None
        listed = listed_tables(arguments.pending, arguments.name, arguments.cell)
        folder, header, netlist, vdd = bench_environment()
        figures = playback(arguments.lib, arguments.cell, arguments.seed, arguments.edge,
                           folder, header, netlist, vdd, listed, pins)
    except BenchError as error:
        print(f"playback: {error}", file=sys.stderr)
        return 1

    for pin, kind in figures["unlisted_names"]:
        print(f"# {arguments.cell} pin {pin} {kind}: neither written nor listed in "
              f"{arguments.pending}", file=sys.stderr)
    if not figures["points"]:
        print(f"# {arguments.cell}: no noise table written, {figures['listed']} listed as left "
              f"out", file=sys.stderr)
    print(f"worst_ratio = {figures['worst_ratio']:.4f}")
    print(f"points = {figures['points']}")
    print(f"points_short = {figures['points_short']}")
    print(f"width_error_ps = {figures['width_error_ps']:.4f}")
    print(f"transients = {figures['transients']}")
    print(f"tables = {figures['tables']}")
    print(f"listed = {figures['listed']}")
    print(f"unlisted = {figures['unlisted']}")
    print(f"listed_written = {figures['listed_written']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
