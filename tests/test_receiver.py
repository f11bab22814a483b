# ------------------------------------------------------------------------------------------
# test_receiver.py - receiver topology, tables, grids and stored models
# ------------------------------------------------------------------------------------------

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from irna import config, flow
from irna.receiver import tables as receiver
from irna.config import ConfigError
from irna.receiver.tables import (CURRENT_FLOOR, KEEP_VOLTAGE, Grid, Model, SegmentModel, Table,
                                  capacitance_allowance, current_allowance, grid_of, interpolated,
                                  keep_points, model_dict, model_from_dict, parse_capacitances,
                                  parse_currents, uniform_axis)
from irna.receiver.topology import (Capacitor, Device, OutsideAxes, ReceiverError, Segment,
                                    TwoStage, devices_of, elements_of, topology)

CASES = Path(__file__).parent / "cases" / "receiver"
NAND = "sky130_fd_sc_hd__nand2_1"
INV = "sky130_fd_sc_hd__inv_1"
BUF = "sky130_fd_sc_hd__buf_1"
OMEGA = 2 * np.pi * receiver.FREQUENCY

NAND_KIT = f"""\
.subckt {NAND} A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""

INV_KIT = f"""\
.subckt {INV} A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

BUF_KIT = f"""\
.subckt {BUF} A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends
"""


def segments_by_ends(shape):
    return {(segment.terminals, segment.gated): [device.name for device in segment.devices]
            for segment in shape.segments}


# ------------------------------------------------------------------------------------------
# Subckt elements
# ------------------------------------------------------------------------------------------

def test_kit_lines_give_devices_with_their_four_nodes():
    devices = devices_of(NAND_KIT, NAND)
    assert [device.name for device in devices] == ["X0", "X1", "X2", "X3"]
    assert devices[2] == Device("X2", "VGND", "B", "a_113_47#", "VNB",
                                         "sky130_fd_pr__nfet_01v8 w=650000u l=150000u")
    assert devices[3].line({"a_113_47#": "n0", "A": "g", "Y": "out", "VNB": "vgnd"}, "_1") \
        == "X3_1 n0 g out vgnd sky130_fd_pr__nfet_01v8 w=650000u l=150000u"


def test_extracted_lines_give_devices_and_capacitors():
    devices, capacitors = elements_of((CASES / "nand2_extracted.spice").read_text(), NAND)
    assert [device.name for device in devices] == ["X0", "X1", "X2", "X3"]

    # The continuation line belongs to X1
    assert devices[1].rest.endswith("as=0.26 ps=2.52 w=1 l=0.15")
    assert capacitors[1] == Capacitor("Cw1", "A", "Y", 9.25e-17)
    assert len(capacitors) == 6


@pytest.mark.parametrize("line, message", [
    ("R0 Y VGND 1k", "R0 Y VGND 1k' is not a MOSFET"),
    ("X9 Y A VGND VNB sky130_fd_sc_hd__inv_1", "X9 Y A VGND VNB sky130_fd_sc_hd__inv_1' is not"),
    (".param w=1", "is not a MOSFET"),
    ("C9 Y VGND 2f", "C9 Y VGND 2f' has no plain value in farads")])
def test_element_other_than_a_mosfet_or_plain_capacitor_fails(line, message):
    text = INV_KIT.replace(".ends", f"{line}\n.ends")
    with pytest.raises(ReceiverError, match=message):
        elements_of(text, INV)


def test_subckt_without_mosfets_fails():
    with pytest.raises(ReceiverError, match="no MOSFET"):
        elements_of(f".subckt {INV} A Y\nC0 A Y 1e-15\n.ends\n", INV)
    with pytest.raises(ReceiverError, match="no MOSFET"):
        elements_of("", INV)


# ------------------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------------------

def test_nand_pin_a_is_a_stack_with_the_pin_between_two_free_nodes():
    shape = topology(devices_of(NAND_KIT, NAND), NAND, "A", {"B": 1}, "Y")
    assert shape.nodes == ["Y", "a_113_47#"]
    assert shape.form == "stack_3d"
    assert segments_by_ends(shape) == {(("Y", "a_113_47#"), True): ["X3"],
                                       (("Y", "VPWR"), True): ["X0"],
                                       (("Y", "VPWR"), False): ["X1"],
                                       (("a_113_47#", "VGND"), False): ["X2"]}
    first = shape.segments[0]
    assert first.name == "s0" and first.variables == ["vin", "Y", "a_113_47#"]
    fixed = next(segment for segment in shape.segments if segment.devices[0].name == "X2")
    assert fixed.variables == ["a_113_47#"]


def test_nand_pin_b_gates_the_segments_on_one_free_node_each():
    shape = topology(devices_of(NAND_KIT, NAND), NAND, "B", {"A": 1}, "Y")
    assert shape.form == "stack"
    assert segments_by_ends(shape) == {(("Y", "a_113_47#"), False): ["X3"],
                                       (("Y", "VPWR"), True): ["X1"],
                                       (("Y", "VPWR"), False): ["X0"],
                                       (("a_113_47#", "VGND"), True): ["X2"]}
    assert [len(segment.variables) for segment in shape.segments if segment.gated] == [2, 2]


def test_devices_between_the_same_nodes_with_the_same_gate_share_a_segment():
    text = INV_KIT.replace(".ends", "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    shape = topology(devices_of(text, INV), INV, "A", {}, "Y")
    assert shape.form == "one_node" and shape.nodes == ["Y"]
    assert segments_by_ends(shape) == {(("Y", "VGND"), True): ["X0", "X2"],
                                       (("Y", "VPWR"), True): ["X1"]}


def test_a_device_gated_by_an_internal_node_makes_the_arc_two_stage():
    with pytest.raises(TwoStage, match="X0 is gated by internal node a_27_47#"):
        topology(devices_of(BUF_KIT, BUF), BUF, "A", {}, "X")


@pytest.mark.parametrize("pin, state, name", [("A", {"B": 0}, "A"), ("S", {"A": 0}, "A")])
def test_an_input_on_a_source_or_drain_fails(pin, state, name):
    text = f"X0 Y S A VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" \
           f"X1 Y S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    with pytest.raises(ReceiverError, match=f"input {name} is a source or drain"):
        topology(devices_of(text, "nokit_cell"), "nokit_cell", pin, state, "Y")


def test_a_pin_that_gates_nothing_on_the_output_fails():
    devices = devices_of(INV_KIT, INV)
    with pytest.raises(ReceiverError, match="pin B gates no device channel-connected to Y"):
        topology(devices, INV, "B", {"A": 0}, "Y")


def test_capacitors_on_the_group_keep_their_ends_as_pin_node_or_fixed():
    devices, capacitors = elements_of((CASES / "nand2_extracted.spice").read_text(), NAND)
    shape = topology(devices, NAND, "A", {"B": 1}, "Y", capacitors)

    # A to B and A to VGND touch no node of the group
    assert shape.capacitors == [("vin", "Y", 9.25e-17), ("fixed", "a_113_47", 6.4e-18),
                                ("Y", "fixed", 2.1e-17), ("a_113_47", "Y", 4.5e-18)]
    other = topology(devices, NAND, "B", {"A": 1}, "Y", capacitors)
    assert other.capacitors[:2] == [("fixed", "Y", 9.25e-17), ("vin", "a_113_47", 6.4e-18)]


# ------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------

ONE = Table(["Y"], [[0.0, 1.0, 3.0]], [2.0, 5.0, -1.0])
TWO = Table(["vin", "Y"], [[0.0, 1.0, 2.0], [0.0, 2.0, 3.0]],
            [[1.0, 4.0, 2.0], [3.0, 8.0, 5.0], [7.0, 6.0, 10.0]])
THREE = Table(["vin", "Y", "n"], [[0.0, 1.0, 2.0], [0.0, 1.0], [0.0, 0.5, 2.0]],
              [[[1.0, 2.0, 4.0], [3.0, 5.0, 9.0]],
               [[6.0, 10.0, 7.0], [11.0, 8.0, 13.0]],
               [[12.0, 17.0, 15.0], [14.0, 20.0, 16.0]]])


def test_one_axis_interpolation_by_hand():
    # Last interval 1..3 at a quarter from its end: 0.25 * 5 + 0.75 * -1
    assert ONE({"Y": 2.5}) == pytest.approx(0.5, abs=1e-12)
    assert ONE({"Y": 0.4}) == pytest.approx(0.6 * 2 + 0.4 * 5, abs=1e-12)
    assert ONE({"Y": 3.0}) == -1.0 and ONE({"Y": 0.0}) == 2.0


def test_two_axis_interpolation_by_hand():
    # vin 1.25 (weight 0.25 in 1..2), Y 2.6 (weight 0.6 in 2..3), corners 8, 5, 6, 10:
    # 0.75*0.4*8 + 0.75*0.6*5 + 0.25*0.4*6 + 0.25*0.6*10 = 2.4 + 2.25 + 0.6 + 1.5
    assert TWO({"vin": 1.25, "Y": 2.6}) == pytest.approx(6.75, abs=1e-12)
    assert TWO({"vin": 0.5, "Y": 1.0}) == pytest.approx((1 + 4 + 3 + 8) / 4, abs=1e-12)
    assert TWO({"vin": 2.0, "Y": 3.0}) == 10.0


def test_three_axis_interpolation_by_hand():
    # vin 1.5, Y 0.25, n 1.25: weights 0.5, 0.25, 0.5 in the last cell of each axis;
    # 0.1875 * (10 + 7 + 17 + 15) + 0.0625 * (8 + 13 + 20 + 16) = 9.1875 + 3.5625
    point = {"vin": 1.5, "Y": 0.25, "n": 1.25}
    assert THREE(point) == pytest.approx(12.75, abs=1e-12)
    assert THREE({"vin": 0.5, "Y": 0.5, "n": 0.25}) == pytest.approx(46 / 8, abs=1e-12)
    assert THREE({"vin": 2.0, "Y": 1.0, "n": 2.0}) == 16.0


@pytest.mark.parametrize("table, point, name, past", [
    (ONE, {"Y": 0.0}, "Y", -1e-9), (ONE, {"Y": 3.0}, "Y", 3.0 + 1e-9),
    (TWO, {"vin": 0.0, "Y": 1.0}, "vin", -1e-9), (TWO, {"vin": 1.0, "Y": 3.0}, "Y", 3.0 + 1e-9),
    (THREE, {"vin": 2.0, "Y": 0.5, "n": 1.0}, "vin", 2.0 + 1e-9),
    (THREE, {"vin": 1.0, "Y": 0.0, "n": 1.0}, "Y", -1e-9),
    (THREE, {"vin": 1.0, "Y": 0.5, "n": 2.0}, "n", 2.0 + 1e-9)])
def test_a_nanovolt_past_an_axis_end_is_outside(table, point, name, past):
    table(point)
    with pytest.raises(OutsideAxes, match=f"{name} = .* lies outside"):
        table(dict(point, **{name: past}))


def test_a_value_that_is_not_a_number_is_outside():
    with pytest.raises(OutsideAxes):
        ONE({"Y": float("nan")})


@pytest.mark.parametrize("variables, axes, values, message", [
    (["Y"], [[0.0, 1.0], [0.0, 1.0]], [[1, 2], [3, 4]], "2 axes"),
    ([], [], [], "0 axes"),
    (["Y"], [[0.0, 1.0, 2.0]], [1.0, 2.0], r"values \(2,\), axes \[3\]"),
    (["Y"], [[0.0, 1.0, 1.0]], [1.0, 2.0, 3.0], "axis Y does not rise"),
    (["Y"], [[0.0]], [1.0], "axis Y does not rise"),
    (["Y"], [[0.0, 1.0]], [1.0, float("inf")], "non-finite")])
def test_malformed_tables_fail(variables, axes, values, message):
    with pytest.raises(ReceiverError, match=message):
        Table(variables, axes, values)


def test_table_dict_round_trip_and_missing_key():
    again = Table.from_dict(json.loads(json.dumps(THREE.as_dict())))
    assert again.variables == THREE.variables
    assert np.array_equal(again.values, THREE.values)
    data = THREE.as_dict()
    del data["axes"]
    with pytest.raises(ReceiverError, match="table lacks axes"):
        Table.from_dict(data)


# ------------------------------------------------------------------------------------------
# Kept grid points
# ------------------------------------------------------------------------------------------

def test_uniform_axis_ends_on_whole_steps():
    axis = uniform_axis(-0.2, 2.0, 0.005)
    assert len(axis) == 441
    assert axis[0] == -0.2 and axis[-1] == pytest.approx(2.0, abs=1e-12)
    assert len(uniform_axis(-0.2, 2.0, 0.1)) == 23


def test_interpolation_between_kept_points_by_hand():
    axis = np.arange(5.0)
    kept = [np.array([0, 2, 4])]
    result = interpolated([axis], kept, np.array([0.0, 5.0, 2.0, 7.0, 4.0]))
    assert result == pytest.approx([0.0, 1.0, 2.0, 3.0, 4.0], abs=1e-12)


def test_interpolation_of_a_bilinear_surface_is_exact_off_the_kept_points():
    first, second = np.linspace(0, 1, 9), np.linspace(-0.2, 2.0, 12)
    values = 3 + 2 * first[:, None] - 5 * second[None, :] + 7 * first[:, None] * second[None, :]
    kept = [np.array([0, 3, 8]), np.array([0, 11])]
    assert interpolated([first, second], kept, values) == pytest.approx(values, abs=1e-12)


def line_with_bump(index, bump):
    values = 0.1 * np.arange(17.0)
    values[index] += bump
    return values


def test_a_miss_just_over_its_allowance_keeps_a_midpoint():
    axis = np.linspace(0, 1.6, 17)
    allowance = np.full(17, 1e-3)
    kept, worst = keep_points([axis], line_with_bump(4, 1.001e-3), allowance)
    assert kept[0].tolist() == [0, 4, 8, 16]

    # The points beside the kept bump are three quarters of it off the new line at most
    assert worst == pytest.approx(0.75 * 1.001)


def test_a_miss_just_under_its_allowance_keeps_no_point():
    axis = np.linspace(0, 1.6, 17)
    kept, worst = keep_points([axis], line_with_bump(4, 0.999e-3), np.full(17, 1e-3))
    assert kept[0].tolist() == [0, 8, 16]
    assert worst == pytest.approx(0.999)


def test_a_miss_off_the_midpoint_is_met_by_halving_down_to_it():
    axis = np.linspace(0, 1.6, 17)
    kept, worst = keep_points([axis], line_with_bump(3, 0.01), np.full(17, 1e-3))
    assert 3 in kept[0] and worst <= 1


def test_kept_table_meets_every_measured_point_in_two_axes():
    first, second = np.linspace(-0.2, 2.0, 45), np.linspace(-0.2, 2.0, 23)
    values = np.tanh(6 * (first[:, None] - 0.9)) * (1 + 0.3 * second[None, :] ** 2)
    allowance = np.full_like(values, 2e-3)
    kept, worst = keep_points([first, second], values, allowance)
    assert worst <= 1
    again = interpolated([first, second], kept, values)
    assert np.all(np.abs(again - values) <= allowance)


@pytest.mark.parametrize("bump, points, worst", [(0.501e-3, [0, 4, 8, 16], 0.75 * 0.501),
                                                 (0.499e-3, [0, 8, 16], 0.499)])
@pytest.mark.parametrize("dimension", [0, 1])
def test_each_axis_alone_meets_its_share_of_the_allowance(bump, points, worst, dimension):
    # Two axes give each half of the allowance in the first pass
    axis = np.linspace(0, 1.6, 17)
    values = np.repeat(line_with_bump(4, bump)[:, None], 17, axis=1)
    if dimension:
        values = values.T
    kept, found = keep_points([axis, axis], values, np.full(values.shape, 1e-3))
    assert kept[dimension].tolist() == points
    assert kept[1 - dimension].tolist() == [0, 8, 16]
    assert found == pytest.approx(worst)


def test_an_axis_that_interpolates_exactly_keeps_only_its_starting_points():
    vin, node = np.linspace(0, 1.6, 17), np.linspace(0, 1.6, 17)
    values = 0.1 * vin[:, None] + (node[None, :] - 0.8) ** 2
    kept, _ = keep_points([vin, node], values, np.full_like(values, 1e-3))
    assert kept[0].tolist() == [0, 8, 16]


def test_current_allowance_is_the_miss_two_millivolts_of_its_nodes_carry():
    vin, node = np.linspace(0, 1.8, 7), np.linspace(0, 1.8, 5)
    values = 3e-6 * vin[:, None] - 5e-5 * node[None, :]
    own = current_allowance([vin, node], values, [1])
    assert own == pytest.approx(np.full(values.shape, KEEP_VOLTAGE * 5e-5 + CURRENT_FLOOR))
    both = current_allowance([vin, node], values, [0, 1])
    assert both == pytest.approx(np.full(values.shape,
                                         KEEP_VOLTAGE * (3e-6 + 5e-5) + CURRENT_FLOOR))
    flat = current_allowance([vin], np.zeros(7), [0])
    assert flat == pytest.approx(np.full(7, CURRENT_FLOOR))


@pytest.mark.parametrize("values", [[-4e-15, 1e-15, 2e-15], [2e-15, 1e-15, -4e-15],
                                    [1e-15, 3e-15, 4e-15], [4e-15, 3e-15, 1e-15]])
def test_capacitance_allowance_is_a_share_of_the_greatest_magnitude(values):
    assert capacitance_allowance(np.array(values)) == pytest.approx(np.full(3, 4e-17), rel=1e-6,
                                                                    abs=0)


# ------------------------------------------------------------------------------------------
# Grids and node ranges
# ------------------------------------------------------------------------------------------

def segment(gated=True, free=("Y",)):
    return Segment("s0", ("Y", "VGND"), gated, [], list(free))


def test_grid_without_ranges_spans_the_rails_and_their_margin():
    grid = grid_of(segment(), 1.8, receiver.CURRENT_STEP, receiver.CURRENT_NODE_FACTOR, {})
    assert grid.variables == ["vin", "Y"] and grid.steps == [0.01, 0.01]
    assert grid.counts == [221, 221]
    assert grid.lows == pytest.approx([-0.2, -0.2]) and grid.highs == pytest.approx([2.0, 2.0])


def test_grid_range_ends_move_out_to_whole_steps():
    grid = grid_of(segment(), 1.8, receiver.CURRENT_STEP, receiver.CURRENT_NODE_FACTOR,
                   {"Y": (0.123, 0.456)})
    assert grid.axes[1][0] == pytest.approx(0.12) and grid.axes[1][-1] == pytest.approx(0.46)
    assert grid.counts[1] == 35


def test_grid_range_just_past_a_step_takes_the_next_step():
    steps, factors = receiver.CURRENT_STEP, receiver.CURRENT_NODE_FACTOR
    on = grid_of(segment(), 1.8, steps, factors, {"Y": (0.12, 0.46)})
    assert [on.lows[1], on.highs[1]] == pytest.approx([0.12, 0.46])
    past = grid_of(segment(), 1.8, steps, factors, {"Y": (0.12 - 1e-4, 0.46 + 1e-4)})
    assert [past.lows[1], past.highs[1]] == pytest.approx([0.11, 0.47])


def test_grid_range_beyond_the_rail_margin_is_cut_to_it():
    grid = grid_of(segment(), 1.8, receiver.CURRENT_STEP, receiver.CURRENT_NODE_FACTOR,
                   {"Y": (-0.5, 2.5)})
    assert [grid.lows[1], grid.highs[1]] == pytest.approx([-0.2, 2.0])


def test_grid_of_a_single_value_has_two_points():
    grid = grid_of(segment(), 1.8, receiver.CURRENT_STEP, receiver.CURRENT_NODE_FACTOR,
                   {"Y": (0.3, 0.3)})
    assert grid.axes[1] == pytest.approx([0.3, 0.31])


def test_three_variable_capacitance_grid_is_coarser_on_its_nodes():
    grid = grid_of(segment(free=("Y", "n")), 1.8, receiver.CAPACITANCE_STEP,
                   receiver.CAPACITANCE_NODE_FACTOR, {"n": (0.3, 1.1)})
    assert grid.variables == ["vin", "Y", "n"]
    assert grid.steps == pytest.approx([0.05, 0.1, 0.1])
    assert grid.counts == [45, 23, 9]
    assert [grid.lows[2], grid.highs[2]] == pytest.approx([0.3, 1.1])


def reach_context():
    return SimpleNamespace(vdd=1.8, models=[], corner=SimpleNamespace(temp=25.0),
                           config=SimpleNamespace(spice_options="klu"), includes=lambda: [])


def reach_text(values):
    axis = uniform_axis(-0.2, 2.0, receiver.REACH_STEP)
    rows = [f" {axis[index % len(axis)]:.12e}  {value:.12e}" for index, value in enumerate(values)]
    return "\n".join(rows) + "\n"


@pytest.fixture
def nand_a():
    return topology(devices_of(NAND_KIT, NAND), NAND, "A", {"B": 1}, "Y")


@pytest.fixture
def reach(monkeypatch):
    served = {}
    monkeypatch.setattr(receiver, "render", lambda *args, **keys: "* reach deck")
    monkeypatch.setattr(receiver, "run_tables",
                        lambda runner, deck, includes, output, origin: served["text"])
    return served


REACH_POINTS = len(uniform_axis(-0.2, 2.0, receiver.REACH_STEP)) ** 2


@pytest.mark.parametrize("first, last", [(0.35, 1.1), (1.1, 0.35)])
def test_node_range_is_its_least_and_greatest_value_widened(reach, nand_a, first, last):
    reach["text"] = reach_text([first] + [0.7] * (REACH_POINTS - 2) + [last])
    ranges = receiver.node_ranges(nand_a, reach_context(), None)
    assert list(ranges) == ["a_113_47#"]
    margin = receiver.REACH_MARGIN
    assert ranges["a_113_47#"] == pytest.approx((0.35 - margin, 1.1 + margin))


def test_node_range_stays_within_the_rail_margin(reach, nand_a):
    reach["text"] = reach_text([-0.05] + [0.7] * (REACH_POINTS - 2) + [1.85])
    ranges = receiver.node_ranges(nand_a, reach_context(), None)
    assert ranges["a_113_47#"] == pytest.approx((-0.2, 2.0))


def test_one_node_topology_needs_no_reach_deck(reach):
    shape = topology(devices_of(INV_KIT, INV), INV, "A", {}, "Y")
    assert receiver.node_ranges(shape, reach_context(), None) == {}


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], f"expected {REACH_POINTS} rows of 2"),
    (lambda lines: [line + " 0.5" for line in lines], "expected"),
    (lambda lines: lines[:2] + [" 0.0 nan_volts"] + lines[2:], "unparsed line 3"),
    (lambda lines: [], "expected")])
def test_short_or_garbled_reach_output_fails(reach, nand_a, change, message):
    lines = reach_text([0.7] * REACH_POINTS).splitlines()
    reach["text"] = "\n".join(change(lines)) + "\n"
    with pytest.raises(ReceiverError, match=message):
        receiver.node_ranges(nand_a, reach_context(), None)


def test_reach_row_one_value_short_fails_with_the_deck_named(reach, nand_a):
    lines = reach_text([0.7] * REACH_POINTS).splitlines()
    lines[4] = lines[4].split()[0]
    reach["text"] = "\n".join(lines) + "\n"
    with pytest.raises(ReceiverError, match="node reach"):
        receiver.node_ranges(nand_a, reach_context(), None)


# ------------------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------------------

def fixed_grid():
    return Grid(["Y", "a_113_47"], [np.array([0.0, 0.9, 1.8]), np.array([0.1, 0.5])],
                [0.9, 0.4])


def test_currents_of_a_nested_sweep_first_variable_fastest():
    own, other = parse_currents((CASES / "currents.txt").read_text(), fixed_grid(), 2, "here")
    expected = 1e-6 * np.array([[1.0, 2.0], [11.0, 12.0], [21.0, 22.0]])
    assert own == pytest.approx(expected, rel=1e-12, abs=0)
    assert other == pytest.approx(-expected - 1e-9 * np.array([[1], [2], [3]]), rel=1e-12)


def test_currents_of_three_variables_in_their_nested_order():
    axes = [np.array([0.0, 1.0]), np.array([0.0, 0.5, 1.0]), np.array([0.2, 0.4])]
    rows = [f"{axes[0][i]:.12e} {100 * i + 10 * j + k:.12e}"
            for k in range(2) for j in range(3) for i in range(2)]
    values, = parse_currents("\n".join(rows), Grid(["vin", "Y", "n"], axes, [1, 0.5, 0.2]),
                             1, "here")
    assert values[1, 2, 0] == 120 and values[0, 1, 1] == 11 and values.shape == (2, 3, 2)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "5 rows of .* expected 6 rows of 4"),
    (lambda lines: [], "0 rows of .* expected 6 rows of 4"),
    (lambda lines: [line + " 1.0" for line in lines], "expected 6 rows of 4"),
    (lambda lines: lines[:2] + [lines[2].replace("e-05", "e-0x")] + lines[3:], "unparsed line 3"),
    (lambda lines: [line.replace(" 9.0", " 9.5", 1) for line in lines], "do not match the grid")])
def test_short_or_garbled_currents_fail(change, message):
    lines = (CASES / "currents.txt").read_text().splitlines()
    with pytest.raises(ReceiverError, match=message):
        parse_currents("\n".join(change(lines)) + "\n", fixed_grid(), 2, "nokit_cell s0")


def test_current_row_one_value_short_fails_with_the_deck_named():
    lines = (CASES / "currents.txt").read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:3])
    with pytest.raises(ReceiverError, match="nokit_cell s0"):
        parse_currents("\n".join(lines) + "\n", fixed_grid(), 2, "nokit_cell s0")


def gated_grid():
    return Grid(["vin", "Y"], [np.array([0.0, 1.0]), np.array([0.2, 0.4, 0.6])], [1.0, 0.2])


def test_capacitances_from_echoed_imaginary_currents():
    values = parse_capacitances((CASES / "capacitances.txt").read_text(), gated_grid(), 2, 1,
                                "here")
    assert values.shape == (1, 2, 2, 3)
    steps = np.arange(6.0).reshape(2, 3)
    assert values[0, 0] == pytest.approx(-0.5e-15 - 0.01e-15 * steps, rel=1e-5, abs=0)
    assert values[0, 1] == pytest.approx(2e-15 + 0.1e-15 * steps, rel=1e-5, abs=0)


def test_capacitance_columns_and_probes_in_their_echoed_order():
    axes = [np.array([0.0, 1.0])] * 3
    lines = []
    for index in np.ndindex(2, 2, 2):
        numbers = [-OMEGA * 1e-15 * (10 * column + probe + 1) for column in range(3)
                   for probe in range(2)]
        lines.append(" ".join(["irna-c", *map(str, index), *map(str, numbers)]))
    values = parse_capacitances("\n".join(lines + ["irna-done"]),
                                Grid(["vin", "Y", "n"], axes, [1.0] * 3), 3, 2, "here")
    assert values[1, 2, 0, 1, 1] == pytest.approx(22e-15, rel=1e-6, abs=0)
    assert values[0, 1, 1, 0, 0] == pytest.approx(11e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "closing marker missing"),
    (lambda lines: [], "closing marker missing"),
    (lambda lines: lines[1:], "2 capacitance points missing"),
    (lambda lines: lines[:2] + [lines[2] + " 1e-9"] + lines[3:], "unparsed line 3"),
    (lambda lines: lines[:2] + [lines[2].replace("E-09", "x-09")] + lines[3:], "unparsed line 3"),
    (lambda lines: lines[:2] + [lines[2].replace("irna-c", "irna-x")] + lines[3:],
     "unparsed line 3")])
def test_short_or_garbled_capacitances_fail(change, message):
    lines = (CASES / "capacitances.txt").read_text().splitlines()
    with pytest.raises(ReceiverError, match=message):
        parse_capacitances("\n".join(change(lines)) + "\n", gated_grid(), 2, 1, "nokit_cell s0")


@pytest.mark.parametrize("index", ["0 3", "-1 2", "1 2"])
def test_capacitance_point_index_off_the_grid_or_repeated_fails(index):
    text = (CASES / "capacitances.txt").read_text()
    text = text.replace("irna-done", f"irna-c {index} 3.1E-09 -1.2E-08\nirna-done")
    with pytest.raises(ReceiverError, match="nokit_cell s0"):
        parse_capacitances(text, gated_grid(), 2, 1, "nokit_cell s0")


# ------------------------------------------------------------------------------------------
# States and stored models
# ------------------------------------------------------------------------------------------

def stored_model():
    axis = [-0.2, 0.7, 2.0]
    segments = [SegmentModel("s0", ("Y", "a_113_47#"), True, ["X3"],
                             {"Y": TWO, "a_113_47#": ONE},
                             {("Y", "vin"): THREE, ("Y", "Y"): Table(["Y"], [axis], [1, 2, 3])}),
                SegmentModel("s1", ("a_113_47#", "VGND"), False, ["X2"], {"a_113_47#": ONE},
                             {("a_113_47#", "a_113_47#"): ONE})]
    return Model(NAND, "A", {"B": 1}, "Y", "stack_3d", ["Y", "a_113_47#"], 1.8, segments,
                 {"current_points": 9, "keep_worst": 0.5},
                 [("vin", "Y", 9.25e-17), ("a_113_47#", "fixed", 6.4e-18)])


def test_model_dict_round_trip_through_json():
    model = stored_model()
    again = model_from_dict(json.loads(json.dumps(model_dict(model))))
    assert again.key == f"{NAND}/A/B1" == model.key
    assert (again.cell, again.pin, again.state, again.output, again.form, again.nodes,
            again.vdd, again.figures, again.capacitors) == \
        (model.cell, model.pin, model.state, model.output, model.form, model.nodes, model.vdd,
         model.figures, model.capacitors)
    for mine, theirs in zip(model.segments, again.segments):
        assert (theirs.name, theirs.terminals, theirs.gated, theirs.devices) == \
            (mine.name, mine.terminals, mine.gated, mine.devices)
        assert list(theirs.currents) == list(mine.currents)
        assert list(theirs.capacitances) == list(mine.capacitances)
        for key, table in mine.capacitances.items():
            assert np.array_equal(theirs.capacitances[key].values, table.values)
            assert theirs.capacitances[key].variables == table.variables


@pytest.mark.parametrize("key", ["segments", "capacitors", "vdd"])
def test_stored_model_lacking_a_field_fails(key):
    data = model_dict(stored_model())
    del data[key]
    with pytest.raises(ReceiverError, match=f"lacks '{key}'"):
        model_from_dict(data)


def test_stored_table_lacking_values_fails():
    data = model_dict(stored_model())
    del data["segments"][1]["currents"][0]["table"]["values"]
    with pytest.raises(ReceiverError, match="table lacks values"):
        model_from_dict(data)


# ------------------------------------------------------------------------------------------
# Configuration and flow steps
# ------------------------------------------------------------------------------------------

CELLS = [INV, NAND, "sky130_fd_sc_hd__nor3_2"]


def test_receiver_states_by_cell():
    found = config.receiver_states(f"{NAND}:A/B1,B/A1 {INV}:A/none", CELLS, Path("x.toml"))
    assert found == {NAND: ["A/B1", "B/A1"], INV: ["A/none"]}
    assert config.receiver_states(None, CELLS, Path("x.toml")) == {}


@pytest.mark.parametrize("text, message", [
    ("", "is ''"), (7, "is 7"),
    (f"{NAND}", "is not CELL:PIN/STATE"), (f"{NAND}:A", "is not CELL:PIN/STATE"),
    (f"{NAND}:A/B1,", "is not CELL:PIN/STATE"), (f"{NAND}:A/B1/C0", "is not CELL:PIN/STATE"),
    (f"{NAND}:/B1", "is not CELL:PIN/STATE"),
    ("nokit_cell:A/none", "names nokit_cell, which is not in"),
    (f"{NAND}:A/B1 {NAND}:B/A1", f"names {NAND} twice")])
def test_garbled_receiver_states_fail(text, message):
    with pytest.raises(ConfigError, match=message):
        config.receiver_states(text, CELLS, Path("x.toml"))


def test_ci_configuration_names_its_receiver_states():
    loaded = config.load("signoff/irna-ci.toml", root=Path(__file__).resolve().parents[1])
    assert loaded.receiver_states[NAND] == ["A/B1", "B/A1"]
    assert flow.receiver_states(loaded, NAND, "B") == ["A1"]
    assert flow.runs_step(loaded, NAND, "A", "receiver")


def test_receiver_step_runs_only_on_named_pins():
    settings = SimpleNamespace(receiver_states={NAND: ["A/B1", "A/B0", "B/A1"]},
                               noise_pins={NAND: ["B"]})
    assert flow.receiver_states(settings, NAND, "A") == ["B1", "B0"]
    assert flow.receiver_states(settings, INV, "A") == []
    assert flow.runs_step(settings, NAND, "A", "receiver")
    assert not flow.runs_step(settings, INV, "A", "receiver")
    assert not flow.runs_step(settings, NAND, "A", "immunity")
    assert flow.runs_step(settings, NAND, "A", "nldm")


def test_receiver_job_names():
    assert flow.parse_job(f"{NAND}/A/receiver") == flow.Job(NAND, "A", "receiver")
    with pytest.raises(flow.FlowError, match="CELL/PIN/receiver"):
        flow.parse_job(f"{NAND}/A/receiver/low")


def test_state_levels_read_in_the_given_order_with_digit_ending_pins():
    from irna.cell import state_levels
    assert state_levels("A11B10", ["A1", "B1"]) == ({"A1": 1, "B1": 0}, None, "")
    assert state_levels("B10A11", ["A1", "B1"]) == ({}, "A1", "B10A11")
    assert state_levels("A11B10C1", ["A1", "B1"]) == ({"A1": 1, "B1": 0}, None, "C1")
