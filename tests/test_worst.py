# ------------------------------------------------------------------------------------------
# test_worst.py - worst over states, slowest arcs, pin thresholds and misses
# ------------------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from irna import dc
from irna.immunity import ImmunityError, Point, bound, misses, worst_over_states
from irna.nldm import Measured, slowest
from irna.probe import ProbeError, thresholds
from irna.spice import Record
from irna.table import Table2D

VDD = 1.8
W, C = 1e-10, 2e-15


# ------------------------------------------------------------------------------------------
# Least H over states
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("heights, worst", [((0.40, 0.55), "B0"), ((0.55, 0.40), "B1")])
def test_least_height_wins_and_names_its_state(heights, worst):
    points = {("B0", "low", W, C): Point(heights[0], "converged", 12),
              ("B1", "low", W, C): Point(heights[1], "converged", 13)}
    point, state = worst_over_states(points, ["B0", "B1"], "low", W, C)
    assert state == worst
    assert point.height == 0.40


def test_missing_state_fails():
    points = {("B0", "low", W, C): Point(0.4, "converged", 12)}
    with pytest.raises(ImmunityError, match="1 of 2 states"):
        worst_over_states(points, ["B0", "B1"], "low", W, C)


def test_other_kind_does_not_count():
    points = {("B0", "low", W, C): Point(0.4, "converged", 12),
              ("B1", "high", W, C): Point(0.3, "converged", 12)}
    with pytest.raises(ImmunityError, match="1 of 2 states"):
        worst_over_states(points, ["B0", "B1"], "low", W, C)


# ------------------------------------------------------------------------------------------
# Slowest arc
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("delays, worst", [((30e-12, 45e-12), "B1"), ((45e-12, 30e-12), "B0")])
def test_slowest_state_wins(delays, worst):
    values = [Measured(delays[0], 20e-12, 1e-15, "B0"), Measured(delays[1], 25e-12, 1e-15, "B1")]
    assert slowest(values).state == worst
    assert slowest(values).delay == 45e-12


# ------------------------------------------------------------------------------------------
# Pin thresholds over states
# ------------------------------------------------------------------------------------------

def inverter_curve(vil, vih, step=1e-3):
    """Rail-to-rail transfer curve whose |gain| is a triangle reaching 1 at vil and vih."""
    vin = np.round(np.arange(0, round(VDD / step) + 1) * step, 12)

    # Half base b and peak VDD / b give area VDD; gain 1 lies b^2 / VDD inside each end
    half = (vih - vil) / 2
    base = (VDD - np.sqrt(VDD ** 2 - 4 * VDD * half)) / 2
    middle = (vil + vih) / 2
    gain = np.interp(vin, [0, middle - base, middle, middle + base, VDD], [0, 0, VDD / base, 0, 0])
    drop = np.concatenate(([0.0], np.cumsum((gain[1:] + gain[:-1]) / 2 * np.diff(vin))))
    return vin, VDD - drop


def records_of(curves):
    return [Record("irna-dc", {"curve": float(index), "vin_mv": x * 1000, "vout_mv": y * 1000})
            for index, (vin, vout) in enumerate(curves) for x, y in zip(vin, vout)]


@pytest.mark.parametrize("swap", [False, True])
def test_pin_keeps_least_vil_and_greatest_vih(swap):
    narrow, wide = inverter_curve(0.70, 0.90), inverter_curve(0.60, 1.00)
    shapes = [wide, narrow] if swap else [narrow, wide]
    curves = [{"pin": "A", "state": "B0", "levels": {}}, {"pin": "A", "state": "B1", "levels": {}}]
    ctx = SimpleNamespace(cell="test_cell", vdd=VDD)

    found = thresholds(ctx, curves, records_of(shapes))["A"]
    assert found["vil"] == pytest.approx(0.60, abs=1e-6)
    assert found["vih"] == pytest.approx(1.00, abs=1e-6)
    wide_state = "B0" if swap else "B1"
    assert found["states"][wide_state]["vil"] == found["vil"]
    assert found["states"][wide_state]["vih"] == found["vih"]

    # Heights of every state use the pin's thresholds, not the state's own
    for state, (vin, vout) in zip(("B0", "B1"), shapes):
        hdc = found["states"][state]["hdc"]
        assert hdc["low"] == dc.dc_height(vin, vout, VDD, "low", found["vil"], found["vih"])
        assert hdc["high"] == dc.dc_height(vin, vout, VDD, "high", found["vil"], found["vih"])


def test_short_curve_fails():
    curves = [{"pin": "A", "state": "B0", "levels": {}}]
    vin, vout = inverter_curve(0.7, 0.9)
    with pytest.raises(ProbeError, match="transfer curve has 4 samples"):
        thresholds(SimpleNamespace(cell="test_cell", vdd=VDD), curves,
                   records_of([(vin[:4], vout[:4])]))


# ------------------------------------------------------------------------------------------
# Misses against the playback bound
# ------------------------------------------------------------------------------------------

def flat(value):
    return Table2D([1e-11, 1e-9], [1e-15, 1e-13], [[value, value], [value, value]])


def test_bound_floor_and_share():
    assert bound(0.2) == 15e-3
    assert bound(1.0) == pytest.approx(0.05)
    assert bound(0.3) == pytest.approx(15e-3)


@pytest.mark.parametrize("height, missed", [
    (0.2149, False),   # bound 15 mV floor, 14.9 mV off
    (0.2151, True),    # 15.1 mV off
    (0.1852, False),   # below the table, 14.8 mV off
    (0.1848, True),    # 15.2 mV off
])
def test_misses_at_the_floor(height, missed):
    assert bool(misses(flat(0.2), {(1e-10, 1e-14): height}, 1.0)) == missed


@pytest.mark.parametrize("height, missed", [
    (1.0525, False),   # bound 52.6 mV, 52.5 mV off
    (1.0530, True),    # bound 52.65 mV, 53.0 mV off
])
def test_misses_at_five_percent(height, missed):
    found = misses(flat(1.0), {(1e-10, 1e-14): height}, 1.0)
    assert bool(found) == missed
    if missed:
        width, load, ratio = found[0]
        assert (width, load) == (1e-10, 1e-14)
        assert ratio == pytest.approx(0.053 / (0.05 * 1.053))


@pytest.mark.parametrize("height, missed", [(0.2074, False), (0.2076, True)])
def test_misses_at_half_the_bound(height, missed):
    assert bool(misses(flat(0.2), {(1e-10, 1e-14): height}, 0.5)) == missed
