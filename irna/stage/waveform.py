# ------------------------------------------------------------------------------------------
# waveform.py - saved stage waveforms and their glitch figures
# ------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cases import StageError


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
