# ------------------------------------------------------------------------------------------
# test_prediction.py - receiver model integration and stage prediction figures
# ------------------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from irna.receiver import prediction
from irna.receiver.prediction import Equations, PredictionError, node_bounds, predict, rest_point
from irna.receiver.tables import Model, SegmentModel, Table
from irna.stage.cases import Case, StageError
from irna.stage.outcome import Outcome
from irna.stage.bench import case_row, listed_models, model_key, prediction_figures

CELL = "nokit_cell"
AXIS = [-0.2, 2.0]
PICOSECOND = 1e-12


def flat(variable, value):
    return Table([variable], [AXIS], [value, value])


def linear(variable, slope, zero):
    """slope * (v - zero) over the variable's axis, exact under linear interpolation."""
    return Table([variable], [AXIS], [slope * (AXIS[0] - zero), slope * (AXIS[1] - zero)])


def one_node(conductance, rest, own, miller, capacitors=()):
    """Output Y pulled to rest through the conductance, own capacitance to itself, and a
    coupling capacitance table of -miller to the pin."""
    capacitances = {("Y", "Y"): flat("Y", own)}
    if miller:
        capacitances[("Y", "vin")] = flat("Y", -miller)
    segment = SegmentModel("s0", ("Y", "VGND"), True, ["X0"],
                           {"Y": linear("Y", -conductance, rest)}, capacitances)
    return Model(CELL, "A", {}, "Y", "one_node", ["Y"], 1.8, [segment],
                 capacitors=list(capacitors))


def ramp(height, start, edge, end=1000e-12, step=PICOSECOND):
    time = np.arange(0, round(end / step) + 1) * step
    return time, height * np.clip((time - start) / edge, 0, 1)


# ------------------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------------------

def two_node():
    """Y and n; the current and own capacitance of Y are split over two segments so that
    the sums show."""
    femto = 1e-15
    first = SegmentModel("s0", ("Y", "n"), True, ["X0"],
                         {"Y": flat("Y", 1e-6), "n": flat("Y", -2e-6)},
                         {("Y", "Y"): flat("Y", 1 * femto), ("Y", "n"): flat("Y", -1 * femto),
                          ("Y", "vin"): flat("Y", -0.5 * femto),
                          ("n", "Y"): flat("n", -0.7 * femto), ("n", "n"): flat("n", 2 * femto),
                          ("n", "vin"): flat("n", 0.2 * femto)})
    second = SegmentModel("s1", ("Y", "VPWR"), False, ["X1"], {"Y": flat("n", 3e-6)},
                          {("Y", "Y"): flat("Y", 2 * femto)})
    capacitors = [("Y", "vin", 0.1 * femto), ("n", "Y", 0.4 * femto), ("fixed", "n", 0.3 * femto)]
    return Model(CELL, "A", {"B": 1}, "Y", "stack", ["Y", "n"], 1.8, [first, second],
                 capacitors=capacitors)


def test_capacitance_matrix_and_coupling_by_hand():
    equations = Equations(two_node(), 5e-15)
    matrix, coupling = equations.capacitances(equations.point(np.array([0.9, 0.4]), 0.3))

    # M[Y,Y] = 1 + 2 tables + 0.1 + 0.4 capacitors + 5 load; a capacitor to vin or to the
    # other node adds to its own node and subtracts from the coupling term
    assert matrix / 1e-15 == pytest.approx(np.array([[8.5, -1.4], [-1.1, 2.7]]))
    assert coupling / 1e-15 == pytest.approx([-0.6, 0.2])


def test_node_currents_sum_over_segments_and_slope_solves():
    equations = Equations(two_node(), 5e-15)
    x = np.array([0.9, 0.4])
    assert equations.currents(equations.point(x, 0.3)) == pytest.approx([4e-6, -2e-6])
    matrix = np.array([[8.5, -1.4], [-1.1, 2.7]]) * 1e-15
    coupling = np.array([-0.6, 0.2]) * 1e-15
    expected = np.linalg.solve(matrix, np.array([4e-6, -2e-6]) - coupling * 1e9)
    assert equations.slope(x, 0.3, 1e9) == pytest.approx(expected)
    assert equations.evaluations == 1


def test_rest_point_of_a_resistive_divider():
    # Y to ground and to n, n to the 1.8 V rail, each by 10 uS: Y at 0.6 V, n at 1.2 V
    conductance = 1e-5
    y = Table(["Y", "n"], [AXIS, AXIS], [[conductance * (b - 2 * a) for b in AXIS] for a in AXIS])
    n = Table(["Y", "n"], [AXIS, AXIS],
              [[conductance * (1.8 + a - 2 * b) for b in AXIS] for a in AXIS])
    segment = SegmentModel("s0", ("Y", "n"), False, ["X0"], {"Y": y, "n": n},
                           {("Y", "Y"): flat("Y", 1e-15), ("n", "n"): flat("n", 1e-15)})
    model = Model(CELL, "A", {}, "Y", "stack", ["Y", "n"], 1.8, [segment])
    found = rest_point(Equations(model, 0.0), 0.0, np.array([1.7, 0.1]))
    assert found == pytest.approx([0.6, 1.2], abs=1e-9)


def test_rest_point_without_conductance_fails():
    with pytest.raises(PredictionError, match="singular node conductance"):
        rest_point(Equations(one_node(0.0, 0.9, 3e-15, 2e-15), 0.0), 0.0, np.array([0.9]))


@pytest.mark.parametrize("steps, guess", [(14, 1.0 + 0.9e-9), (2, 0.3999)])
def test_rest_point_settles_on_its_last_allowed_step(monkeypatch, steps, guess):
    # 0.65 V at 50 mV a step is 13 steps, then one that moves under a nanovolt
    monkeypatch.setattr(prediction, "REST_ITERATIONS", steps)
    found = rest_point(Equations(one_node(1e-5, 0.35, 3e-15, 0.0), 0.0), 0.0, np.array([guess]))
    assert found == pytest.approx([0.35], abs=1e-12)


@pytest.mark.parametrize("steps, guess", [(13, 1.0), (14, 1.0 + 1.1e-9), (2, 0.4001)])
def test_rest_point_one_step_short_of_settling_fails(monkeypatch, steps, guess):
    monkeypatch.setattr(prediction, "REST_ITERATIONS", steps)
    with pytest.raises(PredictionError, match=f"did not settle in {steps} Newton steps"):
        rest_point(Equations(one_node(1e-5, 0.35, 3e-15, 0.0), 0.0), 0.0, np.array([guess]))


@pytest.mark.parametrize("rest", [2.0 - 0.5e-4, 2.0 - 1.5e-4])
def test_rest_point_at_the_top_of_its_span_is_found(rest):
    # Within one difference step of the 2.0 V axis end, and just outside it
    found = rest_point(Equations(one_node(1e-5, rest, 3e-15, 0.0), 0.0), 0.0, np.array([1.0]))
    assert found == pytest.approx([rest], abs=1e-9)


def test_rest_point_past_the_axis_start_never_settles():
    # Y is pulled towards -1.0 V and held at the -0.2 V axis start
    with pytest.raises(PredictionError, match="did not settle in 200 Newton steps"):
        rest_point(Equations(one_node(1e-5, -1.0, 3e-15, 0.0), 0.0), 0.0, np.array([1.0]))


def test_node_bounds_are_the_span_every_table_covers():
    model = one_node(1e-5, 0.9, 3e-15, 0.0)
    model.segments[0].capacitances[("Y", "Y")] = Table(["Y"], [[0.6 - 1e-6, 2.5]], [1e-15, 1e-15])
    assert node_bounds(model)["Y"] == pytest.approx((0.6 - 1e-6, 2.0), abs=1e-12)


def test_node_tables_that_only_touch_share_no_span():
    model = one_node(1e-5, 0.9, 3e-15, 0.0)
    model.segments[0].currents["Y"] = Table(["Y"], [[-0.2, 0.6]], [0.0, 0.0])
    model.segments[0].capacitances[("Y", "Y")] = Table(["Y"], [[0.6, 2.0]], [1e-15, 1e-15])
    with pytest.raises(PredictionError, match="tables over node Y share no span"):
        node_bounds(model)


def test_node_that_no_table_covers_fails():
    model = one_node(1e-5, 0.9, 3e-15, 0.0)
    model.nodes = ["Y", "n"]
    with pytest.raises(PredictionError, match="tables over node n share no span"):
        node_bounds(model)


# ------------------------------------------------------------------------------------------
# Integration against hand calculation
# ------------------------------------------------------------------------------------------

def test_miller_ramp_moves_the_output_by_the_capacitance_ratio():
    # J ~ 0 (10 s time constant), B = -Cm: dV_out = Cm / (Css + C) * dV_in = 2 / (3 + 5) * 0.5
    time, vin = ramp(0.5, 200e-12, 100e-12)
    trajectory = predict(one_node(1e-15, 0.9, 3e-15, 2e-15), time, vin, 5e-15, {"Y": 0.5})
    output = trajectory.node("Y")
    assert output[0] == pytest.approx(0.9, abs=1e-12)
    assert (output[-1] - output[0]) / 0.125 == pytest.approx(1.0, rel=1e-4)
    assert output[150] == pytest.approx(0.9, abs=1e-9)


def test_miller_capacitor_between_pin_and_output_gives_the_same_ratio():
    # A linear capacitor Cm adds Cm to M as well: 2 / (3 + 2 + 5) * 0.5
    time, vin = ramp(0.5, 200e-12, 100e-12)
    for capacitor in (("Y", "vin", 2e-15), ("vin", "Y", 2e-15)):
        model = one_node(1e-15, 0.9, 3e-15, 0.0, [capacitor, ("Y", "fixed", 0.0)])
        output = predict(model, time, vin, 5e-15, {"Y": 0.9}).node("Y")
        assert (output[-1] - output[0]) / 0.1 == pytest.approx(1.0, rel=1e-4)


def test_exponential_input_through_the_output_conductance_by_hand():
    # C dv/dt = -G v + Cm dvin/dt with vin = V (1 - exp(-t/ti)) and tau = C/G:
    # v = k V tau / (tau - ti) (exp(-t/tau) - exp(-t/ti)), k = Cm / C
    conductance, total, miller, height, inner = 1e-4, 8e-15, 2e-15, 0.5, 50e-12
    tau = total / conductance
    time = np.arange(0, 1001) * PICOSECOND
    vin = height * (1 - np.exp(-time / inner))
    output = predict(one_node(conductance, 0.9, 3e-15, miller), time, vin, 5e-15,
                     {"Y": 0.9}).node("Y") - 0.9
    for picoseconds in (25, 50, 100, 200, 400):
        t = picoseconds * PICOSECOND
        exact = (miller / total * height * tau / (tau - inner)
                 * (math.exp(-t / tau) - math.exp(-t / inner)))
        assert output[picoseconds] == pytest.approx(exact, rel=1e-4), picoseconds


def test_output_decays_exponentially_once_the_input_is_flat():
    conductance, total = 1e-4, 8e-15
    time, vin = ramp(0.5, 100e-12, 20e-12)
    output = predict(one_node(conductance, 0.9, 3e-15, 2e-15), time, vin, 5e-15,
                     {"Y": 0.9}).node("Y") - 0.9
    assert output[120] > 0.05
    for picoseconds in (100, 180):
        ratio = output[120 + picoseconds] / output[120]
        assert ratio == pytest.approx(math.exp(-picoseconds * PICOSECOND * conductance / total),
                                      rel=1e-4)


def test_short_ramp_after_a_flat_start_moves_the_output():
    time, vin = ramp(0.5, 10e-12, 5e-12)
    output = predict(one_node(1e-15, 0.9, 3e-15, 2e-15), time, vin, 5e-15, {"Y": 0.9}).node("Y")
    assert output[-1] - output[0] == pytest.approx(0.125, rel=1e-4)


def test_flat_input_stays_at_the_rest_point():
    time = np.arange(0, 201) * PICOSECOND
    output = predict(one_node(1e-5, 0.35, 3e-15, 2e-15), time, np.full(201, 1.8), 1e-15,
                     {"Y": 1.0}).node("Y")
    assert output == pytest.approx(np.full(201, 0.35), abs=1e-9)


# ------------------------------------------------------------------------------------------
# Integration errors
# ------------------------------------------------------------------------------------------

def test_trajectory_past_the_output_axis_fails():
    # 0.9 V + 0.25 * 5 V ends at 2.15 V, past the 2.0 V axis end
    time, vin = ramp(5.0, 100e-12, 100e-12, end=400e-12)
    with pytest.raises(PredictionError, match="leaves the model's axes: Y = "):
        predict(one_node(1e-15, 0.9, 3e-15, 2e-15), time, vin, 5e-15, {"Y": 0.9})


def test_glitch_that_stays_inside_the_axes_is_predicted():
    time = np.arange(0, 2001) * PICOSECOND
    vin = 0.4 * np.clip(np.minimum((time - 300e-12) / 20e-12, (440e-12 - time) / 20e-12), 0, 1)
    output = predict(one_node(1e-5, 1.8, 3e-15, 2e-15), time, vin, 5e-15, {"Y": 1.8}).node("Y")
    assert output.max() < 1.95


@pytest.mark.parametrize("load", [-1e-18, float("nan")])
def test_negative_or_unknown_load_fails(load):
    time, vin = ramp(0.5, 100e-12, 100e-12, end=300e-12)
    with pytest.raises(PredictionError, match="negative or not a number"):
        predict(one_node(1e-5, 0.9, 3e-15, 2e-15), time, vin, load, {"Y": 0.9})


def test_zero_load_is_taken():
    time, vin = ramp(0.5, 100e-12, 100e-12, end=300e-12)
    output = predict(one_node(1e-15, 0.9, 3e-15, 2e-15), time, vin, 0.0, {"Y": 0.9}).node("Y")
    assert output[-1] - output[0] == pytest.approx(2 / 3 * 0.5, rel=1e-4)


@pytest.mark.parametrize("time", [np.array([0.0]), np.array([0.0, 1e-12, 1e-12]),
                                  np.array([0.0, 2e-12, 1e-12])])
def test_input_times_that_do_not_rise_fail(time):
    with pytest.raises(PredictionError, match="do not rise strictly"):
        predict(one_node(1e-5, 0.9, 3e-15, 2e-15), time, np.zeros(len(time)), 1e-15, {"Y": 0.9})


def test_no_capacitance_on_the_output_fails():
    time, vin = ramp(0.5, 100e-12, 100e-12, end=300e-12)
    with pytest.raises(PredictionError, match="singular capacitance matrix"):
        predict(one_node(1e-5, 0.9, 0.0, 0.0), time, vin, 0.0, {"Y": 0.9})


# ------------------------------------------------------------------------------------------
# Stage figures
# ------------------------------------------------------------------------------------------

def case(name="c", pin="A", state=None):
    return Case(name, "low", pin, dict(state or {}), 1, 50e-15, 50e-12, 20e-15, 3e-15)


def outcome(error, name="c", rop=0.1):
    predicted = None if error is None else rop + error
    return Outcome(case(name), 0.5, 300e-12, 0.3, rop, 0.9, 0.7, 100e-12, predicted=predicted)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_prediction_error_in_either_order(order):
    outcomes = [outcome(0.004, "a"), outcome(-0.012, "b"), outcome(None, "c")][::order]
    figures = prediction_figures(outcomes, set(), set(), set())
    assert figures["predict_worst_mv"] == pytest.approx(12.0)
    assert figures["predict_cases"] == 2


@pytest.mark.parametrize("errors, over", [
    ([0.025001], 1), ([0.024999], 0), ([-0.025001], 1), ([-0.024999], 0),
    ([0.025001, 0.024999, -0.025001], 2)])
def test_prediction_just_past_25_millivolts_counts(errors, over):
    figures = prediction_figures([outcome(error) for error in errors], set(), set(), set())
    assert figures["predict_over"] == over


def test_figures_without_a_predicted_case():
    figures = prediction_figures([outcome(None)], {"x"}, set(), set())
    assert figures["predict_cases"] == 0 and figures["predict_worst_mv"] is None
    with pytest.raises(StageError, match="case c has no prediction"):
        outcome(None).prediction_error


def test_models_neither_written_nor_listed_are_counted():
    required = {f"{CELL}/A/B1", f"{CELL}/B/A1", f"{CELL}/B/A0"}
    figures = prediction_figures([], required, {f"{CELL}/A/B1", f"{CELL}/A/B0"},
                                 {f"{CELL}/B/A1", f"{CELL}/A/B0"})
    assert figures["models_unlisted"] == 1
    assert figures["models_listed_written"] == 1


def test_listed_models_of_the_cell_and_configuration(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(
        f"left_out:receiver:irna-ci/{CELL}/A/B1  misses the stage bound\n"
        f"left_out:receiver:irna/{CELL}/B/A1     other configuration\n"
        f"left_out:receiver:irna-ci/{CELL}x/A/B1 other cell\n"
        f"left_out:noise:irna-ci/{CELL}/A/low    other kind\n"
        f"  left_out:receiver:irna-ci/{CELL}/B/A0  indented\n")
    assert listed_models(pending, "irna-ci", CELL) == {f"{CELL}/A/B1", f"{CELL}/B/A0"}
    assert listed_models(None, "irna-ci", CELL) == set()


def test_listed_model_without_a_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"left_out:receiver:irna-ci/{CELL}/B/A0\n")
    with pytest.raises(StageError, match="has no reason"):
        listed_models(pending, "irna-ci", CELL)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(StageError, match="pending list not found"):
        listed_models(tmp_path / "pending", "irna-ci", CELL)


def test_stage_finds_the_model_of_a_pin_without_side_inputs():
    model = one_node(1e-5, 0.9, 3e-15, 2e-15)
    assert model_key(CELL, case(pin="A", state={})) == model.key


def test_stage_finds_the_model_of_a_pin_with_side_inputs():
    model = one_node(1e-5, 0.9, 3e-15, 2e-15)
    model.state = {"B": 0, "C": 1}
    assert model_key(CELL, case(pin="A", state={"B": 0, "C": 1})) == model.key



# ------------------------------------------------------------------------------------------
# Input waveform and step windows
# ------------------------------------------------------------------------------------------

def test_input_matches_scipy_pchip_between_samples():
    from scipy.interpolate import PchipInterpolator
    from irna.receiver.prediction import Input
    time = np.array([0.0, 1e-12, 3e-12, 4e-12, 7e-12])
    vin = np.array([0.0, 0.2, 0.9, 1.0, 0.4])
    wave, reference = Input(time, vin), PchipInterpolator(time, vin)
    for moment in (0.0, 0.4e-12, 2.2e-12, 5.5e-12, 7e-12):
        value, slope = wave(moment)
        assert value == pytest.approx(float(reference(moment)), abs=1e-12)
        assert slope == pytest.approx(float(reference.derivative()(moment)), rel=1e-9, abs=1e-3)


def test_window_within_a_millivolt_of_its_chord_is_quiet_and_one_just_past_is_not():
    from irna.receiver.prediction import QUIET_MOVE, QUIET_WINDOW, windows
    time = np.arange(2 * QUIET_WINDOW + 1) * 1e-12
    vin = np.linspace(0.0, 0.5, len(time))
    bent = vin.copy()
    bent[QUIET_WINDOW // 2] += 0.999 * QUIET_MOVE
    assert windows(time, bent) == [(0, 2 * QUIET_WINDOW, True)]
    bent[QUIET_WINDOW // 2] += 0.002 * QUIET_MOVE
    assert windows(time, bent) == [(0, QUIET_WINDOW, False),
                                   (QUIET_WINDOW, 2 * QUIET_WINDOW, True)]


def test_a_failed_prediction_is_counted_and_left_out_of_the_worst():
    failed = outcome(None, "b")
    failed.failure = "case b: prediction failed: trajectory leaves the model's axes"
    figures = prediction_figures([outcome(0.003, "a"), failed], set(), set(), set())
    assert figures["predict_failed"] == 1
    assert figures["predict_cases"] == 1
    assert figures["predict_worst_mv"] == pytest.approx(3.0)
    assert case_row(failed)[-2:] == ["failed", ""]
