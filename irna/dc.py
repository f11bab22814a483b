# ------------------------------------------------------------------------------------------
# dc.py - unity-gain points and DC immunity heights
# ------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class ThresholdError(Exception):
    pass


@dataclass(frozen=True)
class UnityGain:
    vil: float
    vih: float
    vout_vil: float
    vout_vih: float


def crossings(x: np.ndarray, y: np.ndarray, level: float) -> list[float]:
    """x where y crosses level, by linear interpolation between samples."""
    found = []
    above = y >= level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
        found.append(float(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))
    return found


def unity_gain(vin, vout, where: str = "curve") -> UnityGain:
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 5:
        raise ThresholdError(f"{where}: transfer curve needs matching samples, got {vin.shape}, {vout.shape}")
    if np.any(np.diff(vin) <= 0):
        raise ThresholdError(f"{where}: input samples do not rise")

    # Central differences on the interior samples
    gain = np.abs((vout[2:] - vout[:-2]) / (vin[2:] - vin[:-2]))
    points = crossings(vin[1:-1], gain, 1.0)
    if len(points) != 2:
        raise ThresholdError(f"{where}: |gain| crosses 1 at {len(points)} points, not 2")
    vil, vih = points
    return UnityGain(vil, vih, float(np.interp(vil, vin, vout)), float(np.interp(vih, vin, vout)))


def dc_height(vin, vout, vdd: float, kind: str, vil: float, vih: float, where: str = "curve") -> float:
    """Input excursion from the rail of `kind` at which the output reaches the threshold."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if kind == "low":
        start, order = vout[0], slice(None)
    elif kind == "high":
        start, order = vout[-1], slice(None, None, -1)
    else:
        raise ThresholdError(f"{where}: DC height is defined for low and high, not {kind}")

    level = vih if start > vdd / 2 else vil
    found = crossings(vin[order], vout[order], level)
    if not found:
        raise ThresholdError(f"{where}: output never reaches {level:.4f} V")
    return found[0] if kind == "low" else vdd - found[0]
