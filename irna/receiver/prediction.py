# ------------------------------------------------------------------------------------------
# prediction.py - receiver output from a model and an input waveform
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import bisect
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator

from .tables import Model
from .topology import OutsideAxes, ReceiverError

# Where the input bends, the solver steps at most two sample intervals, so that it can
# neither skip a short edge nor try a point far past the tables on a step that it would
# reject. A window of 50 samples that lies within 1 mV of the straight line between its
# ends allows steps of 50.
MAX_STEP_SAMPLES = 2
QUIET_WINDOW = 50
QUIET_MOVE = 1e-3

# Integration tolerances (V)
RELATIVE = 1e-7
ABSOLUTE = 1e-8

# Rest point Newton steps (V)
REST_DIFFERENCE_STEP = 1e-4
REST_MOVE_LIMIT = 0.05
REST_SETTLED_MOVE = 1e-9
REST_ITERATIONS = 200


class PredictionError(ReceiverError):
    pass


@dataclass
class Trajectory:
    time: np.ndarray
    nodes: list[str]
    voltages: np.ndarray

    def node(self, name: str) -> np.ndarray:
        return self.voltages[self.nodes.index(name)]


class Equations:
    """M(x, vin) dx/dt = J(x, vin) - B(x, vin) dvin/dt over the model's free nodes."""

    def __init__(self, model: Model, load: float):
        self.model = model
        self.nodes = list(model.nodes)
        self.index = {node: position for position, node in enumerate(self.nodes)}
        self.load = load
        self.evaluations = 0
        self.current_tables = [(node, table) for segment in model.segments
                               for node, table in segment.currents.items()]

    def point(self, x: np.ndarray, vin: float) -> dict[str, float]:
        point = {node: float(value) for node, value in zip(self.nodes, x)}
        point["vin"] = float(vin)
        return point

    def currents(self, point: dict[str, float]) -> np.ndarray:
        total = np.zeros(len(self.nodes))
        for node, table in self.current_tables:
            total[self.index[node]] += table(point)
        return total

    def capacitances(self, point: dict[str, float]) -> tuple[np.ndarray, np.ndarray]:
        size = len(self.nodes)
        matrix, coupling = np.zeros((size, size)), np.zeros(size)
        for segment in self.model.segments:
            for (node, variable), table in segment.capacitances.items():
                value = table(point)
                if variable == "vin":
                    coupling[self.index[node]] += value
                else:
                    matrix[self.index[node], self.index[variable]] += value
        for first, second, value in self.model.capacitors:
            for near, far in ((first, second), (second, first)):
                if near not in self.index:
                    continue
                matrix[self.index[near], self.index[near]] += value
                if far == "vin":
                    coupling[self.index[near]] -= value
                elif far in self.index:
                    matrix[self.index[near], self.index[far]] -= value
        matrix[self.index[self.model.output], self.index[self.model.output]] += self.load
        return matrix, coupling

    def slope(self, x: np.ndarray, vin: float, vin_slope: float) -> np.ndarray:
        self.evaluations += 1
        point = self.point(x, vin)
        matrix, coupling = self.capacitances(point)
        return np.linalg.solve(matrix, self.currents(point) - coupling * vin_slope)


def node_bounds(model: Model) -> dict[str, tuple[float, float]]:
    """The span of each node that every table over it covers."""
    bounds = {}
    for segment in model.segments:
        for table in list(segment.currents.values()) + list(segment.capacitances.values()):
            for name, axis in zip(table.variables, table.axes):
                low, high = bounds.get(name, (-np.inf, np.inf))
                bounds[name] = (max(low, float(axis[0])), min(high, float(axis[-1])))
    for node in model.nodes:
        low, high = bounds.get(node, (np.inf, -np.inf))
        if not low < high:
            raise PredictionError(f"the tables over node {node} share no span")
    return bounds


def rest_point(equations: Equations, vin: float, guess: np.ndarray) -> np.ndarray:
    """Node voltages where every node current sums to zero, by damped Newton kept inside
    the tables' spans; a node guessed outside its span, or not guessed (NaN), starts from
    the span's middle."""
    bounds = node_bounds(equations.model)
    low = np.array([bounds[node][0] for node in equations.nodes])
    high = np.array([bounds[node][1] for node in equations.nodes])
    x = np.array(guess, dtype=float)
    x = np.where(~((x >= low) & (x <= high)), (low + high) / 2, x)
    for _ in range(REST_ITERATIONS):
        residual = equations.currents(equations.point(x, vin))
        jacobian = np.zeros((len(x), len(x)))
        for column in range(len(x)):
            # The difference steps back from the top of a node's span, which it may not pass
            step = np.zeros(len(x))
            inside = x[column] + REST_DIFFERENCE_STEP <= high[column]
            step[column] = REST_DIFFERENCE_STEP if inside else -REST_DIFFERENCE_STEP
            jacobian[:, column] = (equations.currents(equations.point(x + step, vin))
                                   - residual) / step[column]
        try:
            move = -np.linalg.solve(jacobian, residual)
        except np.linalg.LinAlgError:
            raise PredictionError("singular node conductance at the rest point") from None
        move = np.clip(move, -REST_MOVE_LIMIT, REST_MOVE_LIMIT)
        x = np.clip(x + move, low, high)
        if np.max(np.abs(move)) < REST_SETTLED_MOVE:
            return x
    raise PredictionError(f"rest point did not settle in {REST_ITERATIONS} Newton steps")


class Input:
    """The input waveform, monotone cubic between samples (SciPy's PCHIP coefficients),
    evaluated one time at a time without SciPy's call overhead."""

    def __init__(self, time: np.ndarray, vin: np.ndarray):
        curve = PchipInterpolator(time, vin)
        self.knots = curve.x.tolist()
        self.coefficients = curve.c.T.tolist()

    def __call__(self, t: float) -> tuple[float, float]:
        index = min(max(bisect.bisect_right(self.knots, t) - 1, 0), len(self.coefficients) - 1)
        a, b, c, d = self.coefficients[index]
        h = t - self.knots[index]
        return ((a * h + b) * h + c) * h + d, (3 * a * h + 2 * b) * h + c


def predict(model: Model, time: np.ndarray, vin: np.ndarray, load: float,
            guess: dict[str, float]) -> Trajectory:
    """Integrates the model over the input waveform with a stiff solver (Radau IIA)."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise PredictionError("input waveform times do not rise strictly")
    if not load >= 0:
        raise PredictionError(f"load {load} F is negative or not a number")
    wave = Input(time, vin)
    equations = Equations(model, load)
    start = rest_point(equations, float(vin[0]),
                       np.array([guess.get(node, np.nan) for node in model.nodes]))

    def right(t, x):
        value, slope = wave(t)
        return equations.slope(x, value, slope)

    times, states = [time[:1]], [start.reshape(-1, 1)]
    for first, last, quiet in windows(time, vin):
        span = time[first:last + 1]
        step = float(np.max(np.diff(span))) * (QUIET_WINDOW if quiet else MAX_STEP_SAMPLES)
        try:
            solution = solve_ivp(right, (float(span[0]), float(span[-1])), states[-1][:, -1],
                                 method="Radau", t_eval=span, rtol=RELATIVE, atol=ABSOLUTE,
                                 max_step=step)
        except OutsideAxes as error:
            raise PredictionError(f"trajectory leaves the model's axes: {error}") from None
        except np.linalg.LinAlgError:
            raise PredictionError("singular capacitance matrix on the trajectory") from None
        if solution.status != 0:
            raise PredictionError(f"integration failed: {solution.message}")
        times.append(solution.t[1:])
        states.append(solution.y[:, 1:])
    return Trajectory(np.concatenate(times), model.nodes, np.hstack(states))


def windows(time: np.ndarray, vin: np.ndarray) -> list[tuple[int, int, bool]]:
    """Runs of sample indices (first, last, quiet), each run of whole windows alike."""
    runs = []
    for first in range(0, len(vin) - 1, QUIET_WINDOW):
        last = min(first + QUIET_WINDOW, len(vin) - 1)
        part, moments = vin[first:last + 1], time[first:last + 1]
        line = part[0] + (part[-1] - part[0]) * (moments - moments[0]) / (moments[-1] - moments[0])
        quiet = float(np.max(np.abs(part - line))) < QUIET_MOVE
        if runs and runs[-1][2] == quiet:
            runs[-1] = (runs[-1][0], last, quiet)
        else:
            runs.append((first, last, quiet))
    return runs

