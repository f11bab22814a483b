# ------------------------------------------------------------------------------------------
# test_dc.py - unity-gain points and DC heights on known transfer curves
# ------------------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from irna import config, context, netlist, probe
from irna.dc import ThresholdError, dc_height, unity_gain
from irna.spice import Runner, Schema
from irna.templates import environment

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
STEP = 0.01
INVERTER = "sky130_fd_sc_hd__inv_1"

# |gain| a triangle: 0 up to 0.4 V, peak at 0.8 V, 0 again from 1.5 V; area 1.8 V
RISE_START, PEAK_AT, FALL_END = 0.4, 0.8, 1.5
PEAK = 2 * VDD / (FALL_END - RISE_START)


def curve_from_gain(knots_x, knots_gain, stop=VDD):
    """Falling transfer curve whose |gain| is linear between knots on the sample grid.

    With knots on samples the trapezoid sum is the exact integral, and a central difference
    reads back the gain wherever the gain is linear over the two neighbours.
    """
    vin = np.round(np.arange(0, round(stop / STEP) + 1) * STEP, 12)
    gain = np.interp(vin, knots_x, knots_gain)
    drop = np.concatenate(([0.0], np.cumsum((gain[1:] + gain[:-1]) / 2 * np.diff(vin))))
    return vin, VDD - drop


def triangle_curve(stop=VDD):
    return curve_from_gain([0, RISE_START, PEAK_AT, FALL_END, VDD], [0, 0, PEAK, 0, 0], stop)


def parabola_low(vin):
    return VDD - PEAK * (vin - RISE_START) ** 2 / (2 * (PEAK_AT - RISE_START))


# ------------------------------------------------------------------------------------------
# Unity gain
# ------------------------------------------------------------------------------------------

def test_unity_gain_on_known_curve():
    vin, vout = triangle_curve()
    found = unity_gain(vin, vout)

    # Gain 1 on the rising side at 0.4 + 0.4 / PEAK, on the falling side at 1.5 - 0.7 / PEAK
    vil = RISE_START + (PEAK_AT - RISE_START) / PEAK
    vih = FALL_END - (FALL_END - PEAK_AT) / PEAK
    assert vil == pytest.approx(0.4 + 0.4 * 1.1 / 3.6, abs=1e-12)
    assert found.vil == pytest.approx(vil, abs=1e-9)
    assert found.vih == pytest.approx(vih, abs=1e-9)
    assert STEP * 52 < found.vil < STEP * 53 and STEP * 128 < found.vih < STEP * 129

    # Output levels are read by linear interpolation, good to h^2 f'' / 8
    assert found.vout_vil == pytest.approx(parabola_low(vil), abs=1e-4)
    parabola_high = PEAK * (FALL_END - vih) ** 2 / (2 * (FALL_END - PEAK_AT))
    assert found.vout_vih == pytest.approx(parabola_high, abs=1e-4)


def test_one_crossing_fails():
    vin, vout = triangle_curve(stop=1.0)
    with pytest.raises(ThresholdError, match="at 1 points, not 2"):
        unity_gain(vin, vout, "cut curve")


def test_three_crossings_fail():
    # Gain dips below 1 between two humps; cut at 1.0 V while still above 1
    vin, vout = curve_from_gain([0, 0.3, 0.5, 0.7, 0.9, 1.2, VDD], [0, 0, 2, 0.5, 2, 0, 0],
                                stop=1.0)
    with pytest.raises(ThresholdError, match="at 3 points, not 2"):
        unity_gain(vin, vout, "dip")


def test_inputs_not_rising_fail():
    vin, vout = triangle_curve()
    vin[60], vin[61] = vin[61], vin[60]
    with pytest.raises(ThresholdError, match="do not rise"):
        unity_gain(vin, vout, "swapped")


def test_mismatched_lengths_fail():
    vin, vout = triangle_curve()
    with pytest.raises(ThresholdError, match="matching samples"):
        unity_gain(vin, vout[:-1], "short")
    with pytest.raises(ThresholdError, match="matching samples"):
        unity_gain(vin[:4], vout[:4], "four samples")


# ------------------------------------------------------------------------------------------
# DC heights
# ------------------------------------------------------------------------------------------

def test_dc_height_low_and_high():
    vin, vout = triangle_curve()
    found = unity_gain(vin, vout)

    # Low: the input rises from 0 until the output falls to VIH, on the first parabola
    low = RISE_START + math.sqrt((VDD - found.vih) * 2 * (PEAK_AT - RISE_START) / PEAK)
    # High: the input falls from 1.8 V until the output rises to VIL, on the second parabola
    high = VDD - (FALL_END - math.sqrt(found.vil * 2 * (FALL_END - PEAK_AT) / PEAK))
    assert dc_height(vin, vout, VDD, "low", found.vil, found.vih) == pytest.approx(low, abs=1e-4)
    assert dc_height(vin, vout, VDD, "high", found.vil, found.vih) == pytest.approx(high, abs=1e-4)
    assert abs(low - high) > 0.01


def test_dc_height_unknown_kind_fails():
    vin, vout = triangle_curve()
    with pytest.raises(ThresholdError, match="not middle"):
        dc_height(vin, vout, VDD, "middle", 0.5, 1.3)


def test_dc_height_level_never_reached_fails():
    vin, vout = triangle_curve(stop=0.6)
    with pytest.raises(ThresholdError, match="never reaches"):
        dc_height(vin, vout, VDD, "low", 0.5, 1.3, "cut curve")


# ------------------------------------------------------------------------------------------
# Against two operating points on inv_1
# ------------------------------------------------------------------------------------------

OP_DECK = """\
* irna test: operating points of {{ cell }}
{% include "_cell.sp.j2" %}

.control
{% for level in levels %}
alter @va[pwl] = [ 0 {{ level|n }} 1 {{ level|n }} ]
op
let vin = v(a) * 1000
let vout = v(y) * 1000
echo irna-op vin_mv=$&vin vout_mv=$&vout >> results.txt
destroy all
{% endfor %}
echo {{ done }} >> results.txt
.endc
.end
"""
OP_SCHEMA = Schema({"irna-op": {"vin_mv": float, "vout_mv": float}})


def test_vil_matches_secant_gain_of_two_op_runs(tmp_path):
    signoff_config = config.load("signoff/irna-ci.toml", root=ROOT)
    cell = netlist.prepare(signoff_config, INVERTER, tmp_path)
    ctx = context.make_context(signoff_config, "tt", cell)
    runner = Runner(tmp_path)

    curves = [{"pin": "A", "state": "none", "levels": {"A": 0.0}}]
    records = runner.run(probe.render(ctx, curves=curves), ctx.includes(), probe.SCHEMA,
                         "inv_1 transfer curve")
    vil = probe.thresholds(ctx, curves, records)["A"]["vil"]
    assert 0.3 < vil < 0.9

    deck = environment().from_string(OP_DECK).render(
        **ctx.deck_values(levels=[vil - 1e-3, vil + 1e-3]))
    below, above = runner.run(deck, ctx.includes(), OP_SCHEMA, "inv_1 at VIL")
    gain = (above["vout_mv"] - below["vout_mv"]) / (above["vin_mv"] - below["vin_mv"])
    assert gain == pytest.approx(-1.0, abs=0.02)
