# ------------------------------------------------------------------------------------------
# test_grids.py - geometric axes and the base W and C grids
# ------------------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from irna.immunity import base_grid
from irna.probe import ProbeError, geometric_axis

C_MIN = 0.5e-15
C_MAX = 60e-15
PROBE = {"c_min": C_MIN, "c_max": C_MAX,
         "pins": {"A": {"td": {"c_min": 20e-12, "c_max": 0.8e-9}}}}


def per_decade(axis):
    return np.diff(np.log10(axis))


def test_width_axis_spans_tenth_of_fastest_to_five_slowest_delays():
    grid = base_grid(PROBE, "A")
    assert grid.widths[0] == pytest.approx(2e-12, rel=1e-12, abs=0)
    assert grid.widths[-1] == pytest.approx(4e-9, rel=1e-12, abs=0)
    assert all(step <= 1 / 3 + 1e-9 for step in per_decade(grid.widths))
    assert len(grid.widths) >= math.ceil(3 * math.log10(4e-9 / 2e-12)) + 1
    assert list(grid.widths) == sorted(set(grid.widths))


def test_load_axis_spans_probe_loads():
    grid = base_grid(PROBE, "A")
    assert grid.loads[0] == pytest.approx(C_MIN, rel=1e-12, abs=0)
    assert grid.loads[-1] == pytest.approx(C_MAX, rel=1e-12, abs=0)
    assert all(step <= 1 / 3 + 1e-9 for step in per_decade(grid.loads))


@pytest.mark.parametrize("start, stop, count", [
    (1.0, 10.0, 4),          # one decade exactly: 3 steps
    (1.0, 10.5, 5),          # just past a decade: one more
    (1.0, 1000.0, 10),
    (1.0, 1.01, 2),          # at least the two ends
])
def test_axis_counts(start, stop, count):
    axis = geometric_axis(start, stop)
    assert len(axis) == count
    assert axis[0] == pytest.approx(start) and axis[-1] == pytest.approx(stop)


def test_axis_is_geometric():
    axis = geometric_axis(2e-12, 4e-9)
    ratios = np.array(axis[1:]) / np.array(axis[:-1])
    assert np.allclose(ratios, ratios[0])


@pytest.mark.parametrize("start, stop", [(1.0, 1.0), (2.0, 1.0), (0.0, 1.0), (-1.0, 1.0)])
def test_start_not_below_stop_fails(start, stop):
    with pytest.raises(ProbeError, match="0 < start < stop"):
        geometric_axis(start, stop)
