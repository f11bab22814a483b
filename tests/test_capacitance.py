# ------------------------------------------------------------------------------------------
# test_capacitance.py - pin capacitance read by a charge integrator
# ------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

from irna.prove.capacitance import (CapacitanceError, PinResult, figures, measure, pin_results,
                                    ramp_end, run_tasks, split_ratio, tasks_of,
                                    window_capacitance, window_opens, worst)

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def record(pin, edge, capacitance, state="none"):
    """Result line of a pin that draws `capacitance` over a window closing at 0.9 V."""
    charge = capacitance * (0.9 - window_opens(edge, VDD))
    return ("run", {"pin": pin, "state": state, "edge": edge, "from_ps": "108.333",
                    "to_ps": "1350", "to_mv": "900", "charge_fc": f"{charge * 1e15:.9g}",
                    "tend_ps": "2700", "tstop_ps": "2700"})


def results_of(values: dict, written: dict) -> list[PinResult]:
    """values and written: (pin, edge) -> F."""
    records = [record(pin, edge, value) for (pin, edge), value in values.items()]
    return pin_results(records, written, VDD, "test")


# ------------------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------------------

def test_miller_pin_against_the_hand_calculation(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    written = {("A", "rise"): 4.5e-15, ("A", "fall"): 4.1e-15}
    tasks = tasks_of(["A"], {"A": [{}]}, VDD)
    records = run_tasks(tmp_path, header, CASES / "miller_pin.spice", "miller_pin",
                        ["a", "vgnd", "vgnd", "vpwr", "vpwr", "y"], "Y", ["A"], 1e-15, tasks, VDD)
    results = {result.edge: result for result in pin_results(records, written, VDD, "test")}

    # Rising A: 2 fF x 0.591 V and 1 fF x (0.591 + 0.9) V over 0.591 V, 4.5228 fF; falling A:
    # 2 fF x 1.191 V and 1 fF x (1.191 + 0.9) V over 1.191 V, 3.7557 fF (the comparator
    # switches at 0.6 V, where Y has moved 0.9 V); the leak takes 0.01%
    assert results["rise"].measured == pytest.approx(4.5228e-15, rel=1e-3, abs=0)
    assert results["fall"].measured == pytest.approx(3.7557e-15, rel=1e-3, abs=0)
    assert results["fall"].error == pytest.approx(100 * (3.7557 / 4.1 - 1), abs=0.1)


def test_pin_whose_output_never_crosses_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    tasks = tasks_of(["A"], {"A": [{}]}, VDD)
    with pytest.raises(CapacitanceError, match="failed"):
        run_tasks(tmp_path, header, CASES / "linear_pin.spice", "linear_pin",
                  ["a", "vgnd", "vgnd", "vpwr", "vpwr", "y"], "Y", ["A"], 1e-15, tasks, VDD)


def test_windows_open_at_the_ncx_thresholds():
    assert window_opens("rise", VDD) == pytest.approx(0.009)
    assert window_opens("fall", VDD) == pytest.approx(1.791)
    with pytest.raises(CapacitanceError):
        window_opens("both", VDD)
    tasks = tasks_of(["A"], {"A": [{}]}, VDD)
    assert [task["closes"] for task in tasks] == pytest.approx([0.9, 0.9])


def test_falling_edge_returns_charge():
    assert window_capacitance(-2.382e-15, 1.791, 0.6) == pytest.approx(2e-15, rel=1e-6, abs=0)
    with pytest.raises(CapacitanceError, match="not a positive"):
        window_capacitance(2.382e-15, 1.791, 0.6)


def test_tasks_ramp_each_way_and_hold_the_other_inputs():
    tasks = tasks_of(["A", "B"], {"A": [{"B": 1}]}, VDD)
    by_edge = {task["edge"]: task for task in tasks}
    assert by_edge["rise"]["ramp"][1::2] == [0.0, 0.0, VDD, VDD]
    assert by_edge["fall"]["ramp"][1::2] == [VDD, VDD, 0.0, 0.0]
    # 1.5 ns from 20% to 80% is 2.5 ns end to end
    edge = by_edge["rise"]["ramp"][4] - by_edge["rise"]["ramp"][2]
    assert edge == pytest.approx(1.5e-9 / 0.6, rel=1e-9, abs=0)
    assert by_edge["rise"]["levels"] == {"b": VDD}


def test_output_crossing_just_before_and_just_after_the_ramp_end():
    written = {("A", "rise"): 2e-15, ("A", "fall"): 2e-15}
    good = record("A", "rise", 2e-15)
    fall = record("A", "fall", 2e-15)
    end_ps = ramp_end() * 1e12
    inside = [("run", dict(good[1], to_ps=f"{end_ps - 0.01:.3f}")), fall]
    assert len(pin_results(inside, written, VDD, "test")) == 2
    with pytest.raises(CapacitanceError, match="after the input ramp ended"):
        pin_results([("run", dict(good[1], to_ps=f"{end_ps + 0.01:.3f}")), fall], written, VDD,
                    "test")


# ------------------------------------------------------------------------------------------
# Level
# ------------------------------------------------------------------------------------------

def test_mean_over_states():
    written = {("A", "rise"): 2e-15, ("A", "fall"): 2e-15}
    records = [record("A", "rise", 1.8e-15, "B0"), record("A", "rise", 2.2e-15, "B1"),
               record("A", "fall", 2e-15, "B0"), record("A", "fall", 2e-15, "B1")]
    results = {result.edge: result for result in pin_results(records, written, VDD, "test")}
    assert results["rise"].measured == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert results["rise"].states == 2


def test_just_past_and_just_inside_ten_percent():
    written = {("A", "rise"): 2e-15, ("A", "fall"): 1.9e-15}
    for edge in ("rise", "fall"):
        for share, beyond in ((1.1002, True), (1.0998, False), (0.8998, True), (0.9002, False)):
            values = dict(written)
            values[("A", edge)] = share * written[("A", edge)]
            assert (figures(results_of(values, written))[f"{edge}_error_pct"] > 10) == beyond


@pytest.mark.parametrize("order", [1, -1])
def test_worst_level_is_the_largest_either_sign_in_both_orders(order):
    written = {(pin, edge): 2e-15 for pin in "AB" for edge in ("rise", "fall")}
    values = {("A", "rise"): 2.202e-15, ("B", "rise"): 1.796e-15, ("A", "fall"): 2.0e-15,
              ("B", "fall"): 2.01e-15}
    records = [record(pin, edge, value) for (pin, edge), value in values.items()][::order]
    found = worst(pin_results(records, written, VDD, "test"), "rise")
    assert found.pin == "B"
    assert abs(found.error) == pytest.approx(10.2, abs=1e-6)


# ------------------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------------------

def test_split_ratio_against_hand_calculation():
    # measured +8%, written +6%: 2 points off over half of 8 points
    assert split_ratio(0.06, 0.08) == pytest.approx(0.5)
    assert split_ratio(-0.06, -0.08) == pytest.approx(0.5)


def test_split_just_past_and_just_inside_one():
    measured = {("A", "rise"): 2.2e-15, ("A", "fall"): 2e-15}
    # Measured split 10%: a written split below 5% or above 15% is past the bound
    for written_rise, beyond in ((2.0998e-15, True), (2.1002e-15, False), (2.3002e-15, True),
                                 (2.2998e-15, False)):
        written = {("A", "rise"): written_rise, ("A", "fall"): 2e-15}
        assert (figures(results_of(measured, written))["split_ratio"] > 1) == beyond


@pytest.mark.parametrize("order", [1, -1])
def test_worst_split_in_both_orders(order):
    measured = {("A", "rise"): 2.2e-15, ("A", "fall"): 2e-15,
                ("B", "rise"): 2.16e-15, ("B", "fall"): 2e-15}
    # A: written 9% against 10% is 0.2; B: written 6% against 8% is 0.5
    written = {("A", "rise"): 2.18e-15, ("A", "fall"): 2e-15,
               ("B", "rise"): 2.12e-15, ("B", "fall"): 2e-15}
    records = [record(pin, edge, value) for (pin, edge), value in measured.items()][::order]
    found = figures(pin_results(records, written, VDD, "test"))
    assert found["split_ratio"] == pytest.approx(0.5)
    assert found["pins"] == 2


def test_swapped_edges_fail_on_a_small_split_and_pass_the_level():
    measured = {("A", "rise"): 2.06e-15, ("A", "fall"): 2e-15,
                ("B", "rise"): 2.3e-15, ("B", "fall"): 2e-15}
    written = dict(measured)
    assert figures(results_of(measured, written))["split_ratio"] == pytest.approx(0.0)

    # A's 3% split swapped: each level is still within 3%, the split is 2 bounds off
    written[("A", "rise")], written[("A", "fall")] = measured[("A", "fall")], measured[("A", "rise")]
    found = figures(results_of(measured, written))
    assert found["rise_error_pct"] < 10 and found["fall_error_pct"] < 10
    # written split 2 / 2.06 - 1 = -2.91%, 5.91 points from +3% over a bound of 1.5 points
    assert found["split_ratio"] == pytest.approx(3.942, abs=1e-3)


def test_measured_split_of_exactly_zero_fails():
    results = [PinResult("A", "rise", 2e-15, 2.02e-15, 1), PinResult("A", "fall", 2e-15, 2e-15, 1)]
    with pytest.raises(CapacitanceError, match="exactly 0"):
        figures(results)


# ------------------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------------------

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
    good = record("A", "rise", 2e-15)
    with pytest.raises(CapacitanceError, match="not a number"):
        pin_results([("run", dict(good[1], charge_fc="x"))], written, VDD, "test")
    with pytest.raises(CapacitanceError, match="lacks"):
        pin_results([("run", {key: value for key, value in good[1].items()
                              if key != "charge_fc"})], written, VDD, "test")
    with pytest.raises(CapacitanceError, match="lacks"):
        pin_results([("run", {"pin": "A", "state": "none"})], written, VDD, "test")
    with pytest.raises(CapacitanceError, match="no measurement"):
        pin_results([good], written, VDD, "test")
    with pytest.raises(CapacitanceError, match="no written"):
        pin_results([record("C", "rise", 2e-15)], written, VDD, "test")
    with pytest.raises(CapacitanceError, match="unexpected"):
        pin_results([("level", {})], written, VDD, "test")
    with pytest.raises(CapacitanceError, match="stopped"):
        pin_results([("run", dict(good[1], tend_ps="200"))], written, VDD, "test")
    with pytest.raises(CapacitanceError, match="not after"):
        pin_results([("run", dict(good[1], to_ps="50"))], written, VDD, "test")
    with pytest.raises(CapacitanceError, match="not a positive"):
        pin_results([("run", dict(good[1], charge_fc="-2.8"))], written, VDD, "test")
    with pytest.raises(CapacitanceError, match="not past 0.009 V"):
        pin_results([("run", dict(good[1], to_mv="5", charge_fc="-0.01"))], written, VDD, "test")
    with pytest.raises(CapacitanceError, match="not past 0.009 V"):
        pin_results([("run", dict(good[1], to_mv="9"))], written, VDD, "test")
    with pytest.raises(CapacitanceError, match="not a number"):
        pin_results([("run", dict(good[1], to_mv="x"))], written, VDD, "test")


def test_a_pin_with_one_edge_only_fails():
    results = [PinResult("A", "rise", 2e-15, 2e-15, 1)]
    with pytest.raises(CapacitanceError, match="no fall"):
        figures(results)


def test_buffer_with_its_input_high_settles_without_gmin_stepping(tmp_path):
    # Run 20261220T165524Z-498bb91: the integrator's operating point needed gmin stepping on
    # buf_1 with A high, whose "failed" line stopped the bench; each integrator starts at 0 V
    from irna.kit import corner, load_kit

    kit = load_kit("sky130hd")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", *kit.model_lines(corner("tt")),
                                 ".option seed=1 noinit klu method=gear reltol=1e-3 abstol=1e-12 "
                                 "chgtol=1e-16 trtol=7", ".temp 25"]) + "\n")
    text = kit.cell_spice.read_text()
    start = text.index(".subckt sky130_fd_sc_hd__buf_1 ")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text[start:text.index(".ends", start) + 5] + "\n")

    tasks = tasks_of(["A"], {"A": [{}]}, VDD)
    records = run_tasks(tmp_path / "run", header, netlist, "sky130_fd_sc_hd__buf_1",
                        ["a", "vgnd", "vgnd", "vpwr", "vpwr", "x"], "X", ["A"], 5e-16, tasks, VDD)
    assert [fields["edge"] for _, fields in records] == ["rise", "fall"]
    assert "gmin stepping failed" not in (tmp_path / "run" / "capacitance.log").read_text()


def test_a_written_pin_without_fall_capacitance_fails_in_the_bench_and_the_report(tmp_path):
    from irna.liberty.reader import read_library
    from irna.prove.capacitance import written_values
    from irna.report import ReportError, written_capacitance

    from test_playback import write_inverter_library

    text = write_inverter_library(tmp_path).read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text("\n".join(line for line in text.splitlines()
                                if "fall_capacitance" not in line) + "\n")
    cell = "sky130_fd_sc_hd__inv_1"
    with pytest.raises(CapacitanceError, match="pin A has no fall_capacitance"):
        written_values(broken, cell)
    with pytest.raises(ReportError, match="pin A has no fall_capacitance"):
        written_capacitance(read_library(broken), cell)
    written = written_values(tmp_path / "inverter.lib", cell)
    assert written == {("A", "rise"): pytest.approx(2.3e-15, rel=1e-6, abs=0),
                       ("A", "fall"): pytest.approx(2.2e-15, rel=1e-6, abs=0)}


def test_bench_load_is_the_characterisers_least_load():
    from irna.probe import C_MIN
    from irna.prove.capacitance import LOAD

    assert LOAD == C_MIN
