# ------------------------------------------------------------------------------------------
# tables.py - receiver model tables of one pin and state
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import bisect
import itertools
from dataclasses import dataclass, field

import numpy as np

from ..cell import StateError, parse_state, state_name
from ..spice import Runner, SpiceError, render
from .topology import (RAILS, OutsideAxes, ReceiverError, Segment, Topology, TwoStage,
                       elements_of, topology)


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


def node_ranges(topology: Topology, context, runner: Runner) -> dict[str, tuple[float, float]]:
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
    origin = f"{topology.cell} pin {topology.pin} {state_name(topology.state)} node reach"
    text = run_tables(runner, deck, context.includes(), "reach.txt", origin)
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


def run_tables(runner: Runner, deck: str, includes: list, output: str, origin: str) -> str:
    try:
        return runner.outputs(deck, includes, [output], origin)[output]
    except SpiceError as error:
        raise ReceiverError(str(error)) from None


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
        return f"{self.cell}/{self.pin}/{state_name(self.state)}"


def kept_table(variables: list[str], axes: list[np.ndarray], values: np.ndarray,
               allowance: np.ndarray) -> tuple[Table, float]:
    kept, worst = keep_points(axes, values, allowance)
    return Table(variables, [axis[index] for axis, index in zip(axes, kept)],
                 values[np.ix_(*kept)]), worst


def characterise(topology: Topology, context, runner: Runner) -> Model:
    includes = context.includes()
    segments, figures = [], {"current_points": 0, "capacitance_points": 0, "kept_points": 0,
                             "keep_worst": 0.0}
    ranges = node_ranges(topology, context, runner)
    figures["ranges"] = {node: list(span) for node, span in ranges.items()}
    for segment in topology.segments:
        origin = f"{topology.cell} pin {topology.pin} {state_name(topology.state)} {segment.name}"
        grid = grid_of(segment, context.vdd, CURRENT_STEP, CURRENT_NODE_FACTOR, ranges)
        text = run_tables(runner, current_deck(segment, topology, grid, context), includes,
                          "currents.txt", f"{origin} currents")
        measured = parse_currents(text, grid, len(segment.free), origin)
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
        text = run_tables(runner, capacitance_deck(segment, topology, grid, context), includes,
                          "capacitances.txt", f"{origin} capacitances")
        measured = parse_capacitances(text, grid, len(grid.variables), len(segment.free),
                                      origin)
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


def characterise_pin(context, states: list[str], pin: str, runner: Runner,
                     subckt_text: str) -> dict:
    """Models of one pin in each sensitising state; a state whose arc this form cannot
    model is returned as unserved with its reason."""
    devices, capacitors = elements_of(subckt_text, context.cell)
    models, unserved = {}, {}
    for name in states:
        try:
            state = parse_state(name, pin, context.inputs)
        except StateError as error:
            raise ReceiverError(str(error)) from None
        try:
            shape = topology(devices, context.cell, pin, state, context.output, capacitors)
        except TwoStage as error:
            unserved[name] = str(error)
            continue
        models[name] = model_dict(characterise(shape, context, runner))
    return {"models": models, "unserved": unserved,
            "points": sum(model["figures"]["current_points"]
                          + model["figures"]["capacitance_points"] for model in models.values())}
