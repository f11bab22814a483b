# ------------------------------------------------------------------------------------------
# test_pin_capacitance.py - characterised pin capacitance up to the output's delay threshold
# ------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

from irna import config, nldm
from irna.context import make_context
from irna.netlist import Netlist
from irna.spice import Runner, SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


def inverting_probe() -> dict:
    entry = {"states": ["none"], "state_values": {"none": {}}, "output_low_at_0": {"none": False},
             "td": {"c_min": 10e-12, "c_max": 100e-12}}
    return {"pins": {"A": entry}, "c_min": 0.5e-15, "c_max": 100e-15}


def measured(tmp_path, name: str) -> dict:
    ci_config = config.load("signoff/irna-ci.toml", root=ROOT)
    ctx = make_context(ci_config, "tt", Netlist(name, CASES / f"{name}.spice", PORTS, "file"))
    return nldm.pin_capacitance(ctx, inverting_probe(), "A", Runner(tmp_path, use_cache=False))


def run_of(edge: str) -> dict:
    return {"in_edge": edge, "slew": nldm.CAP_SLEW, "window": nldm.capacitance_window(
        {"in_edge": edge}, VDD)}


def line(to_ps: float, to_mv: float, charge_fc: float) -> dict:
    return {"from_ps": 60.0, "to_ps": to_ps, "to_mv": to_mv, "charge_fc": charge_fc}


def test_window_opens_at_the_ncx_threshold_and_closes_at_half_the_output():
    assert nldm.capacitance_window({"in_edge": "rise"}, VDD) == pytest.approx(
        {"from": 0.009, "output": 0.9})
    assert nldm.capacitance_window({"in_edge": "fall"}, VDD) == pytest.approx(
        {"from": 1.791, "output": 0.9})
    assert nldm.CAP_SLEW == nldm.SLEW_MAX


def test_falling_edge_gives_a_positive_capacitance():
    assert nldm.window_capacitance(-2.382e-15, 1.791, 0.6) == pytest.approx(2e-15, rel=1e-6, abs=0)


def test_miller_pin_against_the_hand_calculation(tmp_path):
    # Rising A: the window runs from 0.009 V to 0.6 V, where Y has fallen from 1.8 V to 0.9 V,
    # so A draws 2 fF x 0.591 V and 1 fF x (0.591 + 0.9) V: 4.5228 fF. Falling A: from
    # 1.791 V to 0.6 V while Y rises to 0.9 V, 2 fF x 1.191 V and 1 fF x (1.191 + 0.9) V over
    # 1.191 V: 3.7557 fF. Twice the Miller capacitor, or the edges swapped, is 15% off or more.
    found = measured(tmp_path, "miller_pin")
    assert found["rise"] == pytest.approx(4.5228e-15, rel=1e-3, abs=0)
    assert found["fall"] == pytest.approx(3.7557e-15, rel=1e-3, abs=0)


def test_pin_whose_output_never_crosses_fails(tmp_path):
    # linear_pin's Y stays at ground, so the window never closes
    with pytest.raises((nldm.NldmError, SpiceError), match="linear_pin pin A capacitance"):
        measured(tmp_path, "linear_pin")


@pytest.mark.parametrize("edge, to_mv, charge_fc", [("rise", 600.0, 2.673), ("fall", 600.0, -4.473)])
def test_window_value_of_one_line_against_the_hand_calculation(edge, to_mv, charge_fc):
    # 2 fF x 0.591 V + 1 fF x 1.491 V, and 2 fF x -1.191 V + 1 fF x -2.091 V
    value = nldm.window_value(line(1000.0, to_mv, charge_fc), run_of(edge), "test")
    assert value == pytest.approx({"rise": 4.5228e-15, "fall": 3.7557e-15}[edge], rel=2e-5, abs=0)


def test_output_crossing_just_before_and_just_after_the_ramp_end():
    end_ps = nldm.ramp_end(run_of("rise")) * 1e12
    assert nldm.window_value(line(end_ps - 0.01, 1790.0, 4.0), run_of("rise"), "test") > 0
    with pytest.raises(nldm.NldmError, match="after the input ramp ended"):
        nldm.window_value(line(end_ps + 0.01, 1790.0, 4.0), run_of("rise"), "test")


def test_output_crossing_before_the_window_opens_fails():
    with pytest.raises(nldm.NldmError, match="before the pin passed"):
        nldm.window_value(line(59.0, 600.0, 1.0), run_of("rise"), "test")


@pytest.mark.parametrize("edge, to_mv", [("rise", 9.0), ("rise", 5.0), ("fall", 1791.0), ("fall", 1795.0)])
def test_pin_that_has_not_moved_when_the_output_crosses_fails(edge, to_mv):
    with pytest.raises(nldm.NldmError, match="not past"):
        nldm.window_value(line(1000.0, to_mv, 1.0), run_of(edge), "test")


def test_negative_charge_on_a_rising_edge_fails():
    with pytest.raises(nldm.NldmError, match="not positive"):
        nldm.window_value(line(1000.0, 600.0, -1.0), run_of("rise"), "test")
