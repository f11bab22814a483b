# ------------------------------------------------------------------------------------------
# test_capacitance.py - pin capacitance from a step through a resistor
# ------------------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from irna.prove.capacitance import (TIME_CONSTANT, CapacitanceError, capacitance, measure,
                                    pin_results, resistance_for, run_tasks, tasks_of, worst)

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def record(pin, edge, t50, state="none"):
    return ("run", {"pin": pin, "state": state, "edge": edge, "t50_fs": f"{t50 * 1e15:.6g}",
                    "tend_ps": "10100"})


def t50_for(measured, written):
    """t_50 that gives `measured` when the resistor was set from `written`."""
    return measured * resistance_for(written) * math.log(2)


# Hand calculation

def test_linear_pin_gives_its_capacitor(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    written = {("A", "rise"): 2e-15, ("A", "fall"): 4e-15}
    tasks = tasks_of(["A"], {"A": [{}]}, VDD, written)
    records = run_tasks(tmp_path, header, CASES / "linear_pin.spice", "linear_pin",
                        ["a", "vgnd", "vgnd", "vpwr", "vpwr", "y"], "Y", ["A"], 1e-15, tasks, VDD)
    results = {result.edge: result for result in pin_results(records, written, "test")}

    # A linear RC reaches half its swing after R C ln 2, whatever R was chosen
    assert results["rise"].measured == pytest.approx(2e-15, rel=5e-3)
    assert results["fall"].measured == pytest.approx(2e-15, rel=5e-3)
    assert results["rise"].error == pytest.approx(0.0, abs=0.5)
    assert results["fall"].error == pytest.approx(-50.0, abs=0.5)


def test_resistor_charges_the_written_value_in_the_ramp_time():
    # 20% to 80% of an RC charge takes R C ln 4, here the 100 ps of the first method's ramp
    assert resistance_for(2e-15) * 2e-15 * math.log(4) == pytest.approx(100e-12)
    assert TIME_CONSTANT == pytest.approx(72.13e-12, rel=1e-3)


def test_tasks_charge_on_rise_and_discharge_on_fall():
    written = {("A", "rise"): 2e-15, ("A", "fall"): 3e-15, ("B", "rise"): 2e-15,
               ("B", "fall"): 3e-15}
    tasks = tasks_of(["A", "B"], {"A": [{"B": 1}]}, VDD, written)
    by_edge = {task["edge"]: task for task in tasks}
    assert (by_edge["rise"]["start_level"], by_edge["rise"]["end_level"]) == (0.0, VDD)
    assert (by_edge["fall"]["start_level"], by_edge["fall"]["end_level"]) == (VDD, 0.0)
    assert by_edge["rise"]["levels"] == {"b": VDD}
    assert by_edge["fall"]["resistance"] == pytest.approx(resistance_for(3e-15))


# Figures

def test_edges_are_kept_apart():
    written = {("A", "rise"): 2e-15, ("A", "fall"): 2e-15}
    records = [record("A", "rise", t50_for(2.2e-15, 2e-15)),
               record("A", "fall", t50_for(1.6e-15, 2e-15))]
    results = {result.edge: result for result in pin_results(records, written, "test")}
    assert results["rise"].error == pytest.approx(10.0, abs=1e-3)
    assert results["fall"].error == pytest.approx(-20.0, abs=1e-3)


def test_mean_over_states():
    written = {("A", "rise"): 2e-15, ("A", "fall"): 2e-15}
    records = [record("A", "rise", t50_for(1.8e-15, 2e-15), "B0"),
               record("A", "rise", t50_for(2.2e-15, 2e-15), "B1"),
               record("A", "fall", t50_for(2e-15, 2e-15), "B0"),
               record("A", "fall", t50_for(2e-15, 2e-15), "B1")]
    results = {result.edge: result for result in pin_results(records, written, "test")}
    assert results["rise"].measured == pytest.approx(2e-15, rel=1e-5)
    assert results["rise"].states == 2


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_error_either_sign_in_both_orders(order):
    written = {(pin, edge): 2e-15 for pin in "AB" for edge in ("rise", "fall")}
    records = [record("A", "rise", t50_for(2.202e-15, 2e-15)),
               record("B", "rise", t50_for(1.796e-15, 2e-15)),
               record("A", "fall", t50_for(2e-15, 2e-15)),
               record("B", "fall", t50_for(2e-15, 2e-15))][::order]
    found = worst(pin_results(records, written, "test"), "rise")
    assert found.pin == "B"
    assert abs(found.error) == pytest.approx(10.2, abs=1e-3)


def test_just_past_and_just_inside_ten_percent():
    written = {("A", "rise"): 2e-15, ("A", "fall"): 2e-15}
    for measured, beyond in ((2.202e-15, True), (2.198e-15, False), (1.798e-15, True),
                             (1.802e-15, False)):
        records = [record("A", "rise", t50_for(measured, 2e-15)),
                   record("A", "fall", t50_for(2e-15, 2e-15))]
        assert (abs(worst(pin_results(records, written, "test"), "rise").error) > 10) == beyond


# Refusals

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="not found"):
        measure(tmp_path / "none.lib", "linear_pin", tmp_path, tmp_path / "header.spice",
                CASES / "linear_pin.spice", VDD)


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(CapacitanceError):
        measure(CASES / "liberty_garbled.lib", "linear_pin", tmp_path, tmp_path / "header.spice",
                CASES / "linear_pin.spice", VDD)


def test_garbled_and_missing_results_fail():
    written = {("A", "rise"): 2e-15, ("A", "fall"): 2e-15}
    with pytest.raises(CapacitanceError, match="not a number"):
        pin_results([("run", {"pin": "A", "state": "none", "edge": "rise", "t50_fs": "x"})],
                    written, "test")
    with pytest.raises(CapacitanceError, match="lacks"):
        pin_results([("run", {"pin": "A", "state": "none", "edge": "rise"})], written, "test")
    with pytest.raises(CapacitanceError, match="no measurement"):
        pin_results([record("A", "rise", 1e-10)], written, "test")
    with pytest.raises(CapacitanceError, match="no written"):
        pin_results([record("C", "rise", 1e-10)], written, "test")
    with pytest.raises(CapacitanceError, match="unexpected"):
        pin_results([("level", {})], written, "test")
    with pytest.raises(CapacitanceError, match="not positive"):
        capacitance(-1e-12, 1e4)
