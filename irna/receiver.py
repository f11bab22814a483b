# ------------------------------------------------------------------------------------------
# receiver.py - receiver model tables of one pin and state
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import bisect
import itertools
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .cell import state_levels, state_name
from .spice import SPICEINIT, SpiceError, cache_key, check_log, render


class ReceiverError(Exception):
    pass


class OutsideAxes(ReceiverError):
    pass


class TwoStage(ReceiverError):
    pass


RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

# Table axes run this far past the rails
MARGIN = 0.2

# Measured steps (V) by the segment's variable count: currents on a fine grid,
# capacitances on a coarser one. The node axes of a three-variable segment's capacitances
# are coarser again; the same factor on its currents moved nand2_1 A's worst prediction
# from 3.0 to 15.4 mV in trial runs (irna design review, R10.2), and on its capacitances
# to 6.2 mV.
CURRENT_STEP = {1: 0.005, 2: 0.01, 3: 0.02}
CAPACITANCE_STEP = {1: 0.025, 2: 0.025, 3: 0.05}
CURRENT_NODE_FACTOR = {1: 1, 2: 1, 3: 1}
CAPACITANCE_NODE_FACTOR = {1: 1, 2: 1, 3: 2}

# Stored grid: points are kept where linear interpolation between the kept neighbours
# misses a measured point by more than its allowance. A current's allowance is the shift
# of its own nodes that would carry the miss (the miss over the segment's conductance to
# those nodes) plus a floor; a capacitance's is a share of the table's greatest value.
KEEP_VOLTAGE = 2e-3
CURRENT_FLOOR = 1e-9
CAPACITANCE_SHARE = 1e-2
START_STRIDE = 8

FREQUENCY = 1e6


# ------------------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    rest: str

    def line(self, names: dict[str, str], suffix: str) -> str:
        nodes = [names[node] for node in (self.drain, self.gate, self.source, self.bulk)]
        return f"{self.name}{suffix} {' '.join(nodes)} {self.rest}"


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float


def devices_of(subckt_text: str, cell: str) -> list[Device]:
    return elements_of(subckt_text, cell)[0]


def elements_of(subckt_text: str, cell: str) -> tuple[list[Device], list[Capacitor]]:
    """MOSFET instances and extracted capacitors of a cell's subckt; any other element is
    an error."""
    lines, found, capacitors = [], [], []
    for raw in subckt_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0][0].upper() == "C" and len(words) == 4:
            try:
                capacitors.append(Capacitor(words[0], words[1], words[2], float(words[3])))
            except ValueError:
                raise ReceiverError(f"{cell}: capacitor '{line.strip()}' has no plain value in "
                                    f"farads") from None
            continue
        if words[0][0].upper() != "X" or len(words) < 6 or "fet" not in words[5]:
            raise ReceiverError(f"{cell}: element '{line.strip()}' is not a MOSFET; the "
                                f"receiver model reads MOSFETs only")
        found.append(Device(words[0], words[1], words[2], words[3], words[4],
                            " ".join(words[5:])))
    if not found:
        raise ReceiverError(f"{cell}: no MOSFET in its subckt")
    return found, capacitors


@dataclass
class Segment:
    """Devices between the same two nodes whose gates are the pin, or all fixed."""
    name: str
    terminals: tuple[str, str]
    gated: bool
    devices: list[Device]
    free: list[str]

    @property
    def variables(self) -> list[str]:
        return (["vin"] if self.gated else []) + list(self.free)


@dataclass
class Topology:
    cell: str
    pin: str
    state: dict[str, int]
    output: str
    nodes: list[str]
    segments: list[Segment]
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)

    @property
    def form(self) -> str:
        if len(self.nodes) == 1:
            return "one_node"
        if any(segment.gated and len(segment.free) == 2 for segment in self.segments):
            return "stack_3d"
        return "stack"


def topology(devices: list[Device], cell: str, pin: str, state: dict[str, int],
             output: str, capacitors: list[Capacitor] = ()) -> Topology:
    """Nodes channel-connected to the output, and the devices among them in segments.

    A device inside that group whose gate is neither the pin nor a fixed input makes the
    arc two-stage, which this form does not model."""
    inputs = set(state) | {pin}
    rails = set(RAILS)
    nodes, queue = [output], [output]
    while queue:
        node = queue.pop(0)
        for device in devices:
            ends = (device.drain, device.source)
            if node not in ends:
                continue
            other = ends[1] if ends[0] == node else ends[0]
            if other in inputs:
                raise ReceiverError(f"{cell}: input {other} is a source or drain; pass "
                                    f"devices are not modelled")
            if other not in rails and other not in nodes:
                nodes.append(other)
                queue.append(other)

    members = [device for device in devices if device.drain in nodes or device.source in nodes]
    groups: dict[tuple, list[Device]] = {}
    for device in members:
        if device.gate not in inputs and device.gate not in rails:
            raise TwoStage(f"{cell} pin {pin}: {device.name} is gated by internal node "
                           f"{device.gate}; the arc is two-stage")
        ends = tuple(sorted((device.drain, device.source),
                            key=lambda node: (node not in nodes, node)))
        groups.setdefault((ends, device.gate == pin), []).append(device)
    if not any(gated for _, gated in groups):
        raise ReceiverError(f"{cell}: pin {pin} gates no device channel-connected to {output}")

    segments = []
    for index, ((ends, gated), group) in enumerate(sorted(groups.items(), key=lambda item: (
            [nodes.index(node) if node in nodes else len(nodes) for node in item[0][0]],
            not item[0][1]))):
        free = [node for node in ends if node in nodes]
        segments.append(Segment(f"s{index}", ends, gated, group, free))
    ordered = [output] + sorted(node for node in nodes if node != output)

    # Extracted capacitors on a node of the group; an end held by a rail or input is fixed
    def end(node: str) -> str:
        return "vin" if node == pin else node if node in nodes else "fixed"
    linear = [(end(item.first), end(item.second), item.value) for item in capacitors
              if item.first in nodes or item.second in nodes]
    return Topology(cell, pin, dict(state), output, ordered, segments, linear)


# ------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------

@dataclass
class Table:
    variables: list[str]
    axes: list[np.ndarray]
    values: np.ndarray

    def __post_init__(self):
        self.axes = [np.asarray(axis, dtype=float) for axis in self.axes]
        self.values = np.asarray(self.values, dtype=float)
        if len(self.variables) != len(self.axes) or not self.axes:
            raise ReceiverError(f"table over {self.variables} has {len(self.axes)} axes")
        if self.values.shape != tuple(len(axis) for axis in self.axes):
            raise ReceiverError(f"table over {self.variables}: values {self.values.shape}, "
                                f"axes {[len(axis) for axis in self.axes]}")
        for name, axis in zip(self.variables, self.axes):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise ReceiverError(f"axis {name} does not rise strictly over two points or more")
        if not np.all(np.isfinite(self.values)):
            raise ReceiverError(f"table over {self.variables} holds a non-finite value")
        self.lists = [axis.tolist() for axis in self.axes]
        self.nested = self.values.tolist()

    def __call__(self, point: dict[str, float]) -> float:
        """Multilinear interpolation; a value outside an axis is an error."""
        corner, weights = [], []
        for name, axis in zip(self.variables, self.lists):
            x = point[name]
            if not axis[0] <= x <= axis[-1]:
                raise OutsideAxes(f"{name} = {x:.4f} V lies outside {axis[0]:g} .. {axis[-1]:g} V")
            low = min(bisect.bisect_right(axis, x), len(axis) - 1) - 1
            corner.append(low)
            weights.append((x - axis[low]) / (axis[low + 1] - axis[low]))
        values = self.nested
        if len(corner) == 1:
            (i,), (u,) = corner, weights
            return (1 - u) * values[i] + u * values[i + 1]
        if len(corner) == 2:
            (i, k), (u, v) = corner, weights
            low, high = values[i], values[i + 1]
            return ((1 - u) * ((1 - v) * low[k] + v * low[k + 1])
                    + u * ((1 - v) * high[k] + v * high[k + 1]))
        if len(corner) == 3:
            (i, k, m), (u, v, w) = corner, weights
            total = 0.0
            for plane, share in ((values[i], 1 - u), (values[i + 1], u)):
                low, high = plane[k], plane[k + 1]
                total += share * ((1 - v) * ((1 - w) * low[m] + w * low[m + 1])
                                  + v * ((1 - w) * high[m] + w * high[m + 1]))
            return total
        total = 0.0
        for bits in itertools.product((0, 1), repeat=len(corner)):
            share = 1.0
            for bit, weight in zip(bits, weights):
                share *= weight if bit else 1.0 - weight
            if share:
                total += share * self.values[tuple(c + b for c, b in zip(corner, bits))]
        return float(total)

    def as_dict(self) -> dict:
        return {"variables": self.variables, "axes": [axis.tolist() for axis in self.axes],
                "values": self.values.tolist()}

    @classmethod
    def from_dict(cls, data: dict) -> "Table":
        try:
            return cls(list(data["variables"]), data["axes"], data["values"])
        except KeyError as error:
            raise ReceiverError(f"table lacks {error.args[0]}") from None


def uniform_axis(low: float, high: float, step: float) -> np.ndarray:
    count = int(round((high - low) / step)) + 1
    return low + step * np.arange(count)


def interpolated(axes: list[np.ndarray], kept: list[np.ndarray], values: np.ndarray) -> np.ndarray:
    """Values on the full grid, linear between the kept indices along every axis."""
    result = values[np.ix_(*kept)]
    for dimension, (axis, indices) in enumerate(zip(axes, kept)):
        right = np.clip(np.searchsorted(indices, np.arange(len(axis)), side="right"), 1,
                        len(indices) - 1)
        left = right - 1
        x0, x1 = axis[indices[left]], axis[indices[right]]
        weight = (axis - x0) / (x1 - x0)
        shape = [1] * values.ndim
        shape[dimension] = len(axis)
        weight = weight.reshape(shape)
        result = (np.take(result, left, axis=dimension) * (1 - weight)
                  + np.take(result, right, axis=dimension) * weight)
    return result


def current_allowance(axes: list[np.ndarray], values: np.ndarray,
                      free: list[int]) -> np.ndarray:
    conductance = np.zeros_like(values)
    for dimension in free:
        conductance += np.abs(np.gradient(values, axes[dimension], axis=dimension))
    return KEEP_VOLTAGE * conductance + CURRENT_FLOOR


def capacitance_allowance(values: np.ndarray) -> np.ndarray:
    return np.full_like(values, CAPACITANCE_SHARE * np.abs(values).max())


def keep_points(axes: list[np.ndarray], values: np.ndarray,
                allowance: np.ndarray) -> tuple[list[np.ndarray], float]:
    """Indices kept on each axis so that interpolation between them meets every measured
    point within its allowance; also the worst remaining miss over its allowance, above 1
    only where the measured step itself is too coarse."""
    kept = [np.unique(np.r_[np.arange(0, len(axis), START_STRIDE), len(axis) - 1])
            for axis in axes]

    # Each axis alone first, with the other axes at every measured point and a share of
    # the allowance, so that one axis's curvature does not keep points on another
    every = [np.arange(len(axis)) for axis in axes]
    for dimension in range(values.ndim):
        while True:
            trial = every[:dimension] + [kept[dimension]] + every[dimension + 1:]
            ratio = (np.abs(interpolated(axes, trial, values) - values)
                     / (allowance / values.ndim))
            extra = split_intervals(kept[dimension], ratio, dimension)
            if not extra:
                break
            kept[dimension] = np.unique(np.r_[kept[dimension], extra])

    # Then every axis together, until every measured point is met
    while True:
        ratio = np.abs(interpolated(axes, kept, values) - values) / allowance
        added = False
        for dimension, indices in enumerate(kept):
            extra = split_intervals(indices, ratio, dimension)
            if extra:
                kept[dimension] = np.unique(np.r_[indices, extra])
                added = True
        if not added:
            return kept, float(ratio.max())


def split_intervals(indices: np.ndarray, ratio: np.ndarray, dimension: int) -> list[int]:
    """Middle indices of the kept intervals of one axis whose slab holds a miss over 1."""
    other = tuple(d for d in range(ratio.ndim) if d != dimension)
    worst = ratio.max(axis=other) if other else ratio
    return [(left + right) // 2 for left, right in zip(indices, indices[1:])
            if right - left > 1 and worst[left:right + 1].max() > 1]


# ------------------------------------------------------------------------------------------
# Measurement decks
# ------------------------------------------------------------------------------------------

def node_names(segment: Segment, topology: Topology, suffix: str) -> dict[str, str]:
    names = {}
    for device in segment.devices:
        for node in (device.drain, device.gate, device.source, device.bulk):
            if node == topology.pin:
                names[node] = f"g{suffix}"
            elif node in RAILS:
                names[node] = RAILS[node]
            elif node in topology.state:
                names[node] = "vpwr" if topology.state[node] else "vgnd"
            elif node in segment.free:
                names[node] = f"n{segment.free.index(node)}{suffix}"
            else:
                raise ReceiverError(f"{topology.cell}: node {node} of {device.name} is "
                                    f"neither a rail, an input nor a node of the segment")
    return names


def source_names(segment: Segment, suffix: str) -> dict[str, str]:
    names = {"vin": f"g{suffix}"} if segment.gated else {}
    names.update({node: f"n{index}{suffix}" for index, node in enumerate(segment.free)})
    return names


@dataclass
class Grid:
    variables: list[str]
    axes: list[np.ndarray]
    steps: list[float]

    @property
    def counts(self) -> list[int]:
        return [len(axis) for axis in self.axes]

    @property
    def lows(self) -> list[float]:
        return [float(axis[0]) for axis in self.axes]

    @property
    def highs(self) -> list[float]:
        return [float(axis[-1]) for axis in self.axes]


def grid_of(segment: Segment, vdd: float, steps: dict[int, float], factors: dict[int, int],
            ranges: dict[str, tuple[float, float]]) -> Grid:
    """Uniform axes over each variable's range, its ends moved out to whole steps."""
    count = len(segment.variables)
    spacing = [steps[count] * (1 if variable == "vin" else factors[count])
               for variable in segment.variables]
    axes = []
    for variable, step in zip(segment.variables, spacing):
        low, high = ranges.get(variable, (-MARGIN, vdd + MARGIN))
        first = max(np.floor(round((low + MARGIN) / step, 6)), 0) * step - MARGIN
        last = min(np.ceil(round((high + MARGIN) / step, 6)) * step - MARGIN, vdd + MARGIN)
        axes.append(uniform_axis(first, max(last, first + step), step))
    return Grid(segment.variables, axes, spacing)


# DC values of an internal node over the pin and output voltages, widened by this much,
# bound its axes; a trajectory that leaves them stops the prediction with an error. The
# coupling from the pin carried nand2_1's stack node 0.2 V past its DC values in a stage
# case, so the margin is 0.4 V.
REACH_STEP = 0.05
REACH_MARGIN = 0.4


def node_ranges(topology: Topology, context, build: Path) -> dict[str, tuple[float, float]]:
    """Axis range of each internal node: its DC values with the pin and the output held
    anywhere on their axes, plus the margin, within the rails' margin."""
    internal = [node for node in topology.nodes if node != topology.output]
    if not internal:
        return {}
    names = {node: f"n{index}" for index, node in enumerate(internal)}
    names.update({topology.output: "out", topology.pin: "vin"})
    names.update(RAILS)
    names.update({pin: "vpwr" if level else "vgnd" for pin, level in topology.state.items()})
    devices = [device for segment in topology.segments for device in segment.devices]
    lines = [device.line(names, "") for device in devices]
    low, high = -MARGIN, context.vdd + MARGIN
    deck = render("receiver_reach.sp.j2", cell=topology.cell, pin=topology.pin,
                  models=context.models, temp=context.corner.temp, vdd=context.vdd,
                  options=context.config.spice_options, devices=lines, low=low, high=high,
                  step=REACH_STEP, probes=[names[node] for node in internal])
    origin = f"{topology.cell} pin {topology.pin} {state_text(topology.state)} node reach"
    text = run_deck(deck, context.includes(), build, ["reach.txt"], origin)["reach.txt"]
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise ReceiverError(f"{origin}: unparsed line {number}: {line.strip()!r}") from None
    if len({len(row) for row in rows}) > 1:
        raise ReceiverError(f"{origin}: rows of different lengths")
    data = np.array(rows)
    points = len(uniform_axis(low, high, REACH_STEP)) ** 2
    if data.ndim != 2 or data.shape != (points, 2 * len(internal)):
        raise ReceiverError(f"{origin}: {data.shape} values, expected {points} rows of "
                            f"{2 * len(internal)}")
    ranges = {}
    for index, node in enumerate(internal):
        values = data[:, 2 * index + 1]
        ranges[node] = (max(float(values.min()) - REACH_MARGIN, low),
                        min(float(values.max()) + REACH_MARGIN, high))
    return ranges


def current_deck(segment: Segment, topology: Topology, grid: Grid, context) -> str:
    names = source_names(segment, "")
    lines = [device.line(node_names(segment, topology, ""), "") for device in segment.devices]
    sweep = [names[variable] for variable in grid.variables]
    return render("receiver_current.sp.j2", cell=topology.cell, pin=topology.pin,
                  segment=segment.name, models=context.models, temp=context.corner.temp,
                  vdd=context.vdd, options=context.config.spice_options, devices=lines,
                  sources=list(names.values()), sweep=sweep,
                  probes=[names[node] for node in segment.free], lows=grid.lows,
                  highs=grid.highs, steps=grid.steps, counts=grid.counts)


def capacitance_deck(segment: Segment, topology: Topology, grid: Grid, context) -> str:
    copies = []
    for column, variable in enumerate(grid.variables):
        suffix = f"_{column}"
        names = source_names(segment, suffix)
        copies.append({"devices": [device.line(node_names(segment, topology, suffix), suffix)
                                   for device in segment.devices],
                       "sources": list(names.values()), "stimulus": names[variable],
                       "probes": [names[node] for node in segment.free],
                       "by_variable": [names[v] for v in grid.variables]})
    return render("receiver_capacitance.sp.j2", cell=topology.cell, pin=topology.pin,
                  segment=segment.name, models=context.models, temp=context.corner.temp,
                  vdd=context.vdd, options=context.config.spice_options, copies=copies,
                  counts=grid.counts, lows=grid.lows, steps=grid.steps,
                  dimensions=len(grid.variables), frequency=FREQUENCY)


def run_deck(deck: str, includes: list[Path], build: Path, outputs: list[str],
             origin: str) -> dict[str, str]:
    """Runs one table deck, or serves it from the cache; the text of each output file."""
    key = cache_key(deck, includes)
    entry = build / "cache" / f"rx-{key}"
    if all((entry / name).is_file() for name in outputs):
        return {name: (entry / name).read_text() for name in outputs}

    folder = build / "runs" / f"rx{os.getpid()}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + "\n" + result.stderr
    (folder / "ngspice.out").write_text(log)
    where = f"{origin} (deck {folder / 'deck.sp'})"
    if result.returncode != 0:
        raise ReceiverError(f"{where}: ngspice exited {result.returncode}\n{log[-2000:]}")
    try:
        check_log(log, where)
    except SpiceError as error:
        raise ReceiverError(str(error)) from None
    texts = {}
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise ReceiverError(f"{where}: no {name} written")
        texts[name] = path.read_text()
        if not texts[name].strip():
            raise ReceiverError(f"{where}: {name} is empty")

    staging = build / "cache" / f".rx-{key}.{os.getpid()}"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    for name, text in texts.items():
        (staging / name).write_text(text)
    (staging / "deck.sp").write_text(deck)
    try:
        staging.rename(entry)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)
    return texts


def parse_currents(text: str, grid: Grid, probes: int, origin: str) -> np.ndarray:
    """wrdata rows of a nested sweep, first variable fastest: one array per probe."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ReceiverError(f"{origin}: unparsed line {number}: {line.strip()!r}") from None
    shape = tuple(len(axis) for axis in grid.axes)
    expected = int(np.prod(shape))
    if len({len(row) for row in rows}) > 1:
        raise ReceiverError(f"{origin}: rows of different lengths")
    data = np.array(rows)
    if data.ndim != 2 or len(data) != expected or data.shape[1] != 2 * probes:
        raise ReceiverError(f"{origin}: {len(rows)} rows of {data.shape[1:] or '?'} columns, "
                            f"expected {expected} rows of {2 * probes}")
    scale = data[:, 0].reshape(shape[::-1]).transpose()
    expected_scale = np.broadcast_to(grid.axes[0].reshape([-1] + [1] * (len(shape) - 1)), shape)
    if np.max(np.abs(scale - expected_scale)) > 1e-6:
        raise ReceiverError(f"{origin}: sweep values do not match the grid")
    return [data[:, 2 * index + 1].reshape(shape[::-1]).transpose() for index in range(probes)]


def parse_capacitances(text: str, grid: Grid, columns: int, probes: int,
                       origin: str) -> np.ndarray:
    """Echoed rows 'indices... values...': capacitance [probe][column] arrays in F."""
    shape = tuple(len(axis) for axis in grid.axes)
    dimensions = len(shape)
    values = np.full((probes, columns) + shape, np.nan)
    omega = 2 * np.pi * FREQUENCY
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] == "irna-done":
            continue
        if words[0] != "irna-c" or len(words) != 1 + dimensions + columns * probes:
            raise ReceiverError(f"{origin}: unparsed line {number}: {line.strip()!r}")
        try:
            index = tuple(int(round(float(word))) for word in words[1:1 + dimensions])
            numbers = [float(word) for word in words[1 + dimensions:]]
        except ValueError:
            raise ReceiverError(f"{origin}: unparsed line {number}: {line.strip()!r}") from None
        if any(not 0 <= item < size for item, size in zip(index, shape)):
            raise ReceiverError(f"{origin}: line {number} gives point {index} outside the "
                                f"grid {shape}")
        if not np.isnan(values[(0, 0) + index]):
            raise ReceiverError(f"{origin}: line {number} gives point {index} twice")
        for column in range(columns):
            for probe in range(probes):
                values[(probe, column) + index] = -numbers[column * probes + probe] / omega
    if not text.rstrip().endswith("irna-done"):
        raise ReceiverError(f"{origin}: closing marker missing")
    if np.isnan(values).any():
        raise ReceiverError(f"{origin}: {int(np.isnan(values).sum())} capacitance points "
                            f"missing")
    return values


# ------------------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------------------

@dataclass
class SegmentModel:
    name: str
    terminals: tuple[str, str]
    gated: bool
    devices: list[str]
    currents: dict[str, Table]
    capacitances: dict[tuple[str, str], Table]


@dataclass
class Model:
    cell: str
    pin: str
    state: dict[str, int]
    output: str
    form: str
    nodes: list[str]
    vdd: float
    segments: list[SegmentModel]
    figures: dict = field(default_factory=dict)
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.pin}/{state_text(self.state)}"


def state_text(state: dict[str, int]) -> str:
    return state_name(state)


def kept_table(variables: list[str], axes: list[np.ndarray], values: np.ndarray,
               allowance: np.ndarray) -> tuple[Table, float]:
    kept, worst = keep_points(axes, values, allowance)
    return Table(variables, [axis[index] for axis, index in zip(axes, kept)],
                 values[np.ix_(*kept)]), worst


def characterise(topology: Topology, context, build: Path) -> Model:
    includes = context.includes()
    segments, figures = [], {"current_points": 0, "capacitance_points": 0, "kept_points": 0,
                             "keep_worst": 0.0}
    ranges = node_ranges(topology, context, build)
    figures["ranges"] = {node: list(span) for node, span in ranges.items()}
    for segment in topology.segments:
        origin = f"{topology.cell} pin {topology.pin} {state_text(topology.state)} {segment.name}"
        grid = grid_of(segment, context.vdd, CURRENT_STEP, CURRENT_NODE_FACTOR, ranges)
        texts = run_deck(current_deck(segment, topology, grid, context), includes, build,
                         ["currents.txt"], f"{origin} currents")
        measured = parse_currents(texts["currents.txt"], grid, len(segment.free), origin)
        currents = {}
        for node, values in zip(segment.free, measured):
            free = [grid.variables.index(name) for name in segment.free]
            currents[node], worst = kept_table(grid.variables, grid.axes, values,
                                               current_allowance(grid.axes, values, free))
            figures["keep_worst"] = max(figures["keep_worst"], worst)
            figures["current_points"] += values.size
            figures["kept_points"] += currents[node].values.size

        grid = grid_of(segment, context.vdd, CAPACITANCE_STEP, CAPACITANCE_NODE_FACTOR,
                       ranges)
        texts = run_deck(capacitance_deck(segment, topology, grid, context), includes, build,
                         ["capacitances.txt"], f"{origin} capacitances")
        measured = parse_capacitances(texts["capacitances.txt"], grid, len(grid.variables),
                                      len(segment.free), origin)
        capacitances = {}
        for probe, node in enumerate(segment.free):
            for column, variable in enumerate(grid.variables):
                values = measured[probe, column]
                capacitances[(node, variable)], worst = kept_table(
                    grid.variables, grid.axes, values, capacitance_allowance(values))
                figures["keep_worst"] = max(figures["keep_worst"], worst)
                figures["capacitance_points"] += values.size
                figures["kept_points"] += capacitances[(node, variable)].values.size
        segments.append(SegmentModel(segment.name, segment.terminals, segment.gated,
                                     [device.name for device in segment.devices], currents,
                                     capacitances))
    return Model(topology.cell, topology.pin, topology.state, topology.output, topology.form,
                 topology.nodes, context.vdd, segments, figures, list(topology.capacitors))


# ------------------------------------------------------------------------------------------
# Stored results
# ------------------------------------------------------------------------------------------

def parse_state(text: str, pin: str, inputs: list[str]) -> dict[str, int]:
    """A state name (B0C0, or none) back to levels of the other inputs in sorted order."""
    others = sorted(name for name in inputs if name != pin)
    if text == "none" and not others:
        return {}
    state, missing, rest = state_levels(text, others)
    if missing is not None:
        raise ReceiverError(f"state '{text}' does not give {missing} of pin {pin}'s side "
                            f"inputs {others}")
    if rest:
        raise ReceiverError(f"state '{text}' has '{rest}' left after the side inputs {others}")
    return state


def model_dict(model: Model) -> dict:
    return {"cell": model.cell, "pin": model.pin, "state": model.state, "output": model.output,
            "form": model.form, "nodes": model.nodes, "vdd": model.vdd,
            "figures": model.figures, "capacitors": [list(item) for item in model.capacitors],
            "segments": [{"name": segment.name, "terminals": list(segment.terminals),
                          "gated": segment.gated, "devices": segment.devices,
                          "currents": [{"node": node, "table": table.as_dict()}
                                       for node, table in segment.currents.items()],
                          "capacitances": [{"node": node, "variable": variable,
                                            "table": table.as_dict()}
                                           for (node, variable), table
                                           in segment.capacitances.items()]}
                         for segment in model.segments]}


def model_from_dict(data: dict) -> Model:
    try:
        segments = [SegmentModel(entry["name"], tuple(entry["terminals"]), entry["gated"],
                                 entry["devices"],
                                 {item["node"]: Table.from_dict(item["table"])
                                  for item in entry["currents"]},
                                 {(item["node"], item["variable"]): Table.from_dict(item["table"])
                                  for item in entry["capacitances"]})
                    for entry in data["segments"]]
        return Model(data["cell"], data["pin"], dict(data["state"]), data["output"],
                     data["form"], list(data["nodes"]), float(data["vdd"]), segments,
                     dict(data.get("figures", {})),
                     [(first, second, float(value)) for first, second, value in data["capacitors"]])
    except (KeyError, TypeError) as error:
        raise ReceiverError(f"stored receiver model lacks {error}") from None


def characterise_pin(context, states: list[str], pin: str, build: Path,
                     subckt_text: str) -> dict:
    """Models of one pin in each sensitising state; a state whose arc this form cannot
    model is returned as unserved with its reason."""
    devices, capacitors = elements_of(subckt_text, context.cell)
    models, unserved = {}, {}
    for name in states:
        state = parse_state(name, pin, context.inputs)
        try:
            shape = topology(devices, context.cell, pin, state, context.output, capacitors)
        except TwoStage as error:
            unserved[name] = str(error)
            continue
        models[name] = model_dict(characterise(shape, context, build))
    return {"models": models, "unserved": unserved,
            "points": sum(model["figures"]["current_points"]
                          + model["figures"]["capacitance_points"] for model in models.values())}
