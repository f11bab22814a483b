# ------------------------------------------------------------------------------------------
# test_receiver_check.py - receiver tables against op points and charge ramps
# ------------------------------------------------------------------------------------------

import numpy as np
import pytest

from irna.liberty.receivers import write_models
from irna.prove import receiver_check
from irna.prove.bench import bench_runner, parse_records, session
from irna.prove.receiver_check import (SLOPE, CheckError, CurrentCheck, RampCheck,
                                       apply_records, capacitance_error_pct, check_cell,
                                       clear_of_steps, current_ratio, grid_point, least_points,
                                       off_grid_point, ramp_capacitance, ramp_points,
                                       render_deck, worst_current, worst_ramp)
from irna.receiver.tables import Model, SegmentModel, Table

VDD = 1.8
INV = "sky130_fd_sc_hd__inv_1"
NETLIST = f"""* {INV}
.subckt {INV} A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends {INV}
"""


def ramp(table=1e-15, swing=-2 * 1e-15 * SLOPE, conduction=0.0, node="Y", variable="Y"):
    return RampCheck("m", "s0", node, variable, {"Y": 0.5}, table, swing, conduction)


def current(table, direct):
    return CurrentCheck("m", "s0", "Y", "grid", {"Y": 0.5}, table, direct)


def inverter_model(cell=INV) -> Model:
    axes = [[-0.2, 0.9, 2.0], [-0.2, 0.9, 2.0]]
    flat = Table(["vin", "Y"], axes, np.full((3, 3), 1e-15))
    coupling = Table(["vin", "Y"], axes, np.full((3, 3), -2e-16))
    conduction = Table(["vin", "Y"], axes, np.zeros((3, 3)))
    segments = [SegmentModel(name, ("Y", rail), True, [device], {"Y": conduction},
                             {("Y", "vin"): coupling, ("Y", "Y"): flat})
                for name, rail, device in (("s0", "VGND", "X0"), ("s1", "VPWR", "X1"))]
    return Model(cell, "A", {}, "Y", "one_node", ["Y"], VDD, segments)


@pytest.fixture
def bench(tmp_path):
    """A companion file with one inverter model, its netlist and a header."""
    models = write_models([inverter_model()], "tt", VDD, 25, tmp_path / "receivers.lib",
                          {"id": "test", "command": "test"}, [])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    return models, netlist, header, tmp_path / "run"


# ------------------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------------------

def test_ramp_formula_on_a_linear_capacitor_with_a_leak():
    # 0.5 fF at 4 V/us draws 2 nA; 1 Gohm at 0.9 V takes 0.9 nA on both ramps. The node
    # receives -0.9 - 2 = -2.9 nA rising and -0.9 + 2 = 1.1 nA falling.
    assert SLOPE == pytest.approx(4e6)
    assert ramp_capacitance(-2.9e-9 - 1.1e-9, SLOPE) == pytest.approx(0.5e-15, rel=1e-12, abs=0)


def test_deck_reads_a_linear_capacitor_and_its_leak(tmp_path, require):
    require("ngspice")

    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    copies = [{"name": "s0", "sources": ["n0_s0"],
               "devices": ["c1 n0_s0 0 0.5f", "r1 n0_s0 0 1g"]}]
    currents = [CurrentCheck("m", "s0", "Y", "grid", {"Y": 0.9}, 0.0)]
    ramps = [RampCheck("m", "s0", "Y", "Y", {"Y": 0.9}, 0.5e-15)]
    deck = render_deck("linear", header, VDD, copies,
                       [{"index": 0, "levels": [("n0_s0", 0.9)], "probe": "n0_s0"}],
                       [{"index": 0, "levels": [("n0_s0", 0.9)], "probe": "n0_s0",
                         "ramped": "n0_s0"}], "linear.txt")
    apply_records(session(bench_runner(tmp_path), "linear", deck), currents, ramps, "linear")

    assert currents[0].direct == pytest.approx(-0.9e-9, rel=1e-5)
    assert ramps[0].direct == pytest.approx(0.5e-15, rel=1e-4, abs=0)
    assert ramps[0].conduction == pytest.approx(-0.9e-9, rel=1e-4)
    assert ramps[0].conduction_ratio == pytest.approx(0.45, rel=1e-3)


# ------------------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------------------

def test_current_just_past_a_tenth_of_a_percent_fails():
    assert current_ratio(100.099e-6, 100e-6) < 1
    assert current_ratio(100.101e-6, 100e-6) > 1
    assert current_ratio(-100.101e-6, -100e-6) > 1


def test_small_current_is_held_to_one_nanoampere():
    assert current_ratio(100e-9 + 0.999e-9, 100e-9) < 1
    assert current_ratio(100e-9 + 1.001e-9, 100e-9) > 1


def test_capacitance_just_past_two_percent_fails():
    assert capacitance_error_pct(1.0199e-15, 1e-15) < 2
    assert capacitance_error_pct(1.0201e-15, 1e-15) > 2
    assert capacitance_error_pct(-1.0201e-16, -1e-16) > 2
    assert capacitance_error_pct(1.0201e-16, -1e-16) > 2


def test_zero_ramp_or_slope_cannot_be_judged():
    with pytest.raises(CheckError, match="exactly 0 F"):
        capacitance_error_pct(1e-15, 0.0)
    with pytest.raises(CheckError, match="slope"):
        ramp_capacitance(-1e-9, 0.0)


def test_worst_current_in_either_order():
    small, large = current(100.05e-6, 100e-6), current(100.2e-6, 100e-6)
    assert worst_current([small, large]) is large
    assert worst_current([large, small]) is large


def test_worst_capacitance_in_either_order():
    small, large = ramp(table=1.01e-15), ramp(table=0.95e-15)
    assert worst_ramp([small, large]) is large
    assert worst_ramp([large, small]) is large


def test_least_points_in_either_order():
    assert least_points({"a": {"self": 6, "pin": 3}, "b": {"node": 4}}) == 3
    assert least_points({"b": {"node": 4}, "a": {"pin": 3, "self": 6}}) == 3
    assert least_points({"a": {"self": 6}, "b": {"self": 2}}) == 2


def test_nothing_checked_is_an_error():
    with pytest.raises(CheckError):
        worst_current([])
    with pytest.raises(CheckError):
        worst_ramp([])
    with pytest.raises(CheckError):
        least_points({"a": {}})
    with pytest.raises(CheckError, match="not simulated"):
        CurrentCheck("m", "s0", "Y", "grid", {}, 1e-6).ratio


# ------------------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------------------

def test_off_grid_point_is_inside_a_stored_interval_on_every_axis():
    table = Table(["vin", "Y"], [[-0.2, 0.5, 0.6, 2.0], [-0.2, 0.4, 2.0]], np.zeros((4, 3)))
    # 40% of each axis is 0.68 V, in [0.6, 2.0] and in [0.4, 2.0]
    assert off_grid_point(table) == pytest.approx({"vin": 1.3, "Y": 1.2})
    assert grid_point(table) == pytest.approx({"vin": 0.6, "Y": 0.4})


def test_terminals_keep_clear_of_each_other_and_the_bulk():
    assert clear_of_steps({"Y": 0.5}, ("Y", "VGND"), [0.0], VDD)
    assert not clear_of_steps({"Y": 0.03}, ("Y", "VGND"), [0.0], VDD)
    assert not clear_of_steps({"Y": 1.79}, ("Y", "VGND"), [0.0, VDD], VDD)
    assert not clear_of_steps({"Y": 0.7, "n": 0.72}, ("Y", "n"), [0.0], VDD)
    assert clear_of_steps({"Y": 0.7, "n": 0.8}, ("Y", "n"), [0.0], VDD)


def test_ramp_points_keep_the_value_and_conduction_rules():
    axis = [-0.2, 0.0, 1.0, 2.0]
    capacitance = Table(["Y"], [axis], [1e-15, 1e-15, 1e-15, 0.1e-15])
    # Conduction 0 up to 0 V, then rising to 9 uA at 1 V: within 4 uA up to 0.44 V
    conduction = Table(["Y"], [axis], [0.0, 0.0, 9e-6, 9e-6])
    points = ramp_points(capacitance, conduction, ("Y", "VGND"), [0.0], VDD)
    allowed = receiver_check.CONDUCTION_RATIO * 1e-15 * SLOPE
    assert len(points) == 3
    assert len({point["Y"] for point in points}) == 3
    for point in points:
        assert abs(point["Y"]) >= 0.04
        assert abs(conduction(point)) <= allowed
        assert capacitance(point) >= 0.25e-15


def test_no_point_where_every_rule_fails():
    capacitance = Table(["Y"], [[-0.2, 2.0]], [1e-15, 1e-15])
    conduction = Table(["Y"], [[-0.2, 2.0]], [1e-3, 1e-3])
    assert ramp_points(capacitance, conduction, ("Y", "VGND"), [0.0], VDD) == []


# ------------------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------------------

def ramp_fields(**changes):
    fields = {"index": "0", "swing": "-8e-09", "conduction": "1e-12", "v_up": "0.5",
              "v_down": "0.5", "tend": "3.1E-08"}
    fields.update(changes)
    return fields


def checks():
    return ([CurrentCheck("m", "s0", "Y", "grid", {"Y": 0.5}, 1e-6)],
            [RampCheck("m", "s0", "Y", "Y", {"Y": 0.5}, 1e-15)])


def test_records_fill_every_check():
    currents, ramps = checks()
    apply_records([("current", {"index": "0", "amps": "1.0005E-06"}), ("ramp", ramp_fields())],
                  currents, ramps, "test")
    assert currents[0].direct == pytest.approx(1.0005e-6)
    assert ramps[0].direct == pytest.approx(1e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("records, message", [
    ([("ramp", ramp_fields())], "no result"),
    ([("current", {"index": "0", "amps": "nan"}), ("ramp", ramp_fields())], "amps is nan"),
    ([("current", {"index": "0", "amps": "x"}), ("ramp", ramp_fields())], "not a number"),
    ([("current", {"index": "0"}), ("ramp", ramp_fields())], "lacks amps"),
    ([("current", {"index": "1", "amps": "1e-6"}), ("ramp", ramp_fields())], "unknown"),
    ([("current", {"index": "0", "amps": "1e-6"}), ("current", {"index": "0", "amps": "1e-6"}),
      ("ramp", ramp_fields())], "twice"),
    ([("current", {"index": "0", "amps": "1e-6"}), ("ramp", ramp_fields(v_down="0.51"))],
     "not the point"),
    ([("current", {"index": "0", "amps": "1e-6"}), ("ramp", ramp_fields(tend="2e-08"))],
     "stopped"),
    ([("current", {"index": "0", "amps": "1e-6"}), ("ramp", ramp_fields()), ("op", {})],
     "unexpected"),
])
def test_bad_records_fail(records, message):
    currents, ramps = checks()
    with pytest.raises(CheckError, match=message):
        apply_records(records, currents, ramps, "test")


def test_result_file_without_closing_line_fails():
    with pytest.raises(Exception, match="closing line"):
        parse_records("current index=0 amps=1e-6\n", "test")


# ------------------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------------------

def test_missing_model_file_fails(bench):
    _, netlist, header, folder = bench
    with pytest.raises(CheckError, match="not found"):
        check_cell(folder / "none.lib", INV, folder, header, netlist, VDD)


def test_cell_without_model_fails(bench):
    models, netlist, header, folder = bench
    netlist.write_text(NETLIST.replace(INV, "sky130_fd_sc_hd__inv_2"))
    with pytest.raises(CheckError, match="no receiver model of sky130_fd_sc_hd__inv_2"):
        check_cell(models, "sky130_fd_sc_hd__inv_2", folder, header, netlist, VDD)


def test_garbled_model_file_fails(bench):
    models, netlist, header, folder = bench
    models.write_text(models.read_text().replace("values (", "values ((", 1))
    with pytest.raises(CheckError, match="not readable as Liberty"):
        check_cell(models, INV, folder, header, netlist, VDD)


def test_netlist_that_differs_from_the_model_fails(bench):
    models, netlist, header, folder = bench
    netlist.write_text(NETLIST.replace("X1 VPWR", "X2 VPWR"))
    with pytest.raises(CheckError, match="segment s1"):
        check_cell(models, INV, folder, header, netlist, VDD)


def test_other_supply_or_missing_header_fails(bench):
    models, netlist, header, folder = bench
    with pytest.raises(CheckError, match="1.8 V"):
        check_cell(models, INV, folder, header, netlist, 1.6)
    with pytest.raises(CheckError, match="header"):
        check_cell(models, INV, folder, folder / "none.spice", netlist, VDD)


def test_garbled_result_line_fails(bench, monkeypatch):
    models, netlist, header, folder = bench
    monkeypatch.setattr(receiver_check, "session",
                        lambda runner, stem, deck: parse_records("current 0 1e-6\nend\n", stem))
    with pytest.raises(CheckError, match="unparsed result line"):
        check_cell(models, INV, folder, header, netlist, VDD)


def test_command_without_environment_fails(bench, monkeypatch, capsys):
    models, _, _, _ = bench
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert receiver_check.main(["--models", str(models), "--cell", INV]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
