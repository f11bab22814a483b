# ------------------------------------------------------------------------------------------
# test_pin_capacitance.py - characterised pin capacitance between NCX thresholds
# ------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

from irna import config, nldm
from irna.context import make_context
from irna.netlist import Netlist
from irna.spice import Runner

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8


def linear_probe() -> dict:
    entry = {"states": ["none"], "state_values": {"none": {}}, "output_low_at_0": {"none": True},
             "td": {"c_min": 10e-12, "c_max": 100e-12}}
    return {"pins": {"A": entry}, "c_min": 0.5e-15, "c_max": 100e-15}


def test_windows_are_the_capacitance_thresholds():
    assert nldm.capacitance_window({"in_edge": "rise"}, VDD) == pytest.approx(
        {"from": 0.009, "to": 1.44})
    assert nldm.capacitance_window({"in_edge": "fall"}, VDD) == pytest.approx(
        {"from": 1.791, "to": 0.36})


def test_falling_edge_gives_a_positive_capacitance():
    window = nldm.capacitance_window({"in_edge": "fall"}, VDD)
    assert nldm.window_capacitance(-2.862e-15, window) == pytest.approx(2e-15, rel=1e-6, abs=0)


def test_linear_pin_gives_its_capacitor_on_both_edges(tmp_path):
    ci_config = config.load("signoff/irna-ci.toml", root=ROOT)
    netlist = Netlist("linear_pin", CASES / "linear_pin.spice",
                      ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "file")
    ctx = make_context(ci_config, "tt", netlist)
    found = nldm.pin_capacitance(ctx, linear_probe(), "A", Runner(tmp_path, use_cache=False))

    # 2 fF over 79.5% of 1.8 V is 2.862 fC on either edge
    assert found["rise"] == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert found["fall"] == pytest.approx(2e-15, rel=1e-3, abs=0)
