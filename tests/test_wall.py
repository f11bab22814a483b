# ------------------------------------------------------------------------------------------
# test_wall.py - arithmetic of the rail wall study
# ------------------------------------------------------------------------------------------

import math

import pytest

from irna import immunity
from irna.studies import wall
from irna.studies.wall import (FOOT_STEP, WallError, bisect_edge, centre_error, first_bracket, foot,
                       interpolate, main, match, past_wall, report, span, steps_of,
                       sweep_widths)

PS = 1e-12
LOAD = 51.67e-15


def sweep(steps_mv, start=1.7, rail_points=3):
    """Widths 100, 101, ... ps: rail_points at 1.8 V, then H falling by the given steps."""
    heights = [1.8] * rail_points + [start]
    for step in steps_mv:
        heights.append(heights[-1] - step * 1e-3)
    widths = [(100 + index) * PS for index in range(len(heights))]
    rail = [index < rail_points for index in range(len(heights))]
    return widths, heights, rail


# ------------------------------------------------------------------------------------------
# Rail edge
# ------------------------------------------------------------------------------------------

def test_bracket_is_the_first_fail_after_rail():
    widths = [10 * PS, 20 * PS, 40 * PS, 80 * PS, 160 * PS]
    assert first_bracket(widths, [True, True, False, True, False]) == (20 * PS, 40 * PS)
    assert first_bracket(widths, [True, False, True, True, False]) == (10 * PS, 20 * PS)


@pytest.mark.parametrize("widths, rail", [
    ([10 * PS, 20 * PS], [False, False]),
    ([10 * PS, 20 * PS], [True, True]),
    ([10 * PS, 20 * PS], [True]),
    ([20 * PS, 10 * PS], [True, False]),
    ([10 * PS, math.nan], [True, False]),
    ([], []),
])
def test_bracket_refuses_unusable_flags(widths, rail):
    with pytest.raises(WallError):
        first_bracket(widths, rail)


@pytest.mark.parametrize("edge", [123.456 * PS, 123.4 * PS, 199.99 * PS, 100.01 * PS])
def test_edge_bisection_keeps_the_last_rail_width(edge):
    low, high, rounds = bisect_edge(lambda width: width <= edge, 100 * PS, 200 * PS, 0.1 * PS)
    assert low <= edge < high
    assert high - low <= 0.1 * PS
    assert 10 <= rounds <= 11


def test_edge_bisection_stops_at_its_resolution():
    # A bracket just inside the resolution needs no round, one just outside needs one
    assert bisect_edge(lambda width: True, 100 * PS, 100.09 * PS, 0.1 * PS)[2] == 0
    assert bisect_edge(lambda width: True, 100 * PS, 100.11 * PS, 0.1 * PS)[2] == 1


def test_edge_bisection_fails_past_its_round_limit():
    with pytest.raises(WallError, match="rounds"):
        bisect_edge(lambda width: True, 100 * PS, 200 * PS, 0.1 * PS, rounds=9)


@pytest.mark.parametrize("low, high, resolution", [(200 * PS, 100 * PS, 0.1 * PS),
                                                   (0.0, 100 * PS, 0.1 * PS),
                                                   (100 * PS, 200 * PS, 0.0)])
def test_edge_bisection_refuses_a_bad_bracket(low, high, resolution):
    with pytest.raises(WallError):
        bisect_edge(lambda width: True, low, high, resolution)


def test_sweep_holds_the_edge_and_its_ends():
    widths = sweep_widths(400 * PS, 0.95, 1.10, 0.005)
    assert len(widths) == 31
    assert widths[10] == 400 * PS
    assert widths[0] == pytest.approx(380 * PS) and widths[-1] == pytest.approx(440 * PS)


@pytest.mark.parametrize("first, last, step", [(1.01, 1.1, 0.005), (0.95, 0.99, 0.005),
                                               (0.95, 1.1, 0.0)])
def test_sweep_refuses_a_range_without_the_edge(first, last, step):
    with pytest.raises(WallError):
        sweep_widths(400 * PS, first, last, step)


# ------------------------------------------------------------------------------------------
# Foot and span
# ------------------------------------------------------------------------------------------

def test_foot_is_where_steps_stay_below_the_limit():
    # Steps of 80, 40 and 5.1 mV, then 4.9 mV: the foot follows the 5.1 mV step
    widths, heights, rail = sweep([80, 40, 5.1, 4.9, 4.9, 3])
    assert foot(widths, heights, rail) == 6

    # The same with 4.9 mV in place of 5.1 mV: the foot is one point earlier
    widths, heights, rail = sweep([80, 40, 4.9, 4.9, 4.9, 3])
    assert foot(widths, heights, rail) == 5


def test_foot_is_not_the_first_small_step_when_a_large_one_follows():
    widths, heights, rail = sweep([80, 2, 40, 2, 2])
    assert foot(widths, heights, rail) == 6
    widths, heights, rail = sweep([80, 40, 2, 2, 2])
    assert foot(widths, heights, rail) == 5


def test_foot_counts_rising_steps_as_well():
    widths, heights, rail = sweep([80, -6, 2, 2])
    assert foot(widths, heights, rail) == 5


def test_foot_limit_is_five_millivolts():
    assert FOOT_STEP == pytest.approx(5e-3)


@pytest.mark.parametrize("steps", [[80, 40, 5.1], [80, 40, 20]])
def test_foot_past_the_sweep_fails(steps):
    widths, heights, rail = sweep(steps)
    with pytest.raises(WallError, match="past the sweep"):
        foot(widths, heights, rail)


def test_foot_needs_a_wall_in_the_sweep():
    widths, heights, rail = sweep([80, 2, 2])
    with pytest.raises(WallError, match="no rail point"):
        foot(widths, heights, [False] * len(rail))
    with pytest.raises(WallError, match="every point"):
        foot(widths, heights, [True] * len(rail))
    with pytest.raises(WallError, match="no step"):
        foot(widths[:4], heights[:4], rail[:4])


@pytest.mark.parametrize("garble", ["nan", "short", "order", "negative"])
def test_foot_refuses_a_garbled_sweep(garble):
    widths, heights, rail = sweep([80, 2, 2])
    if garble == "nan":
        heights[5] = math.nan
    elif garble == "short":
        heights = heights[:-1]
    elif garble == "order":
        widths[4], widths[5] = widths[5], widths[4]
    else:
        heights[5] = -0.1
    with pytest.raises(WallError):
        foot(widths, heights, rail)


def test_past_wall_follows_the_last_rail_point():
    widths, heights, rail = sweep([80, 2, 2], rail_points=4)
    assert past_wall(widths, heights, rail) == 4


def test_span_runs_from_the_edge_to_the_foot():
    widths = [100 * PS, 101 * PS, 104 * PS]
    assert span(100 * PS, widths, 2) == (pytest.approx(4 * PS), pytest.approx(0.04))
    with pytest.raises(WallError):
        span(100 * PS, widths, 0)
    with pytest.raises(WallError):
        span(100 * PS, widths, 3)


# ------------------------------------------------------------------------------------------
# Centre error
# ------------------------------------------------------------------------------------------

def test_centre_is_linear_in_w_at_the_geometric_mean():
    centre, value = interpolate((400 * PS, 1.8), (440 * PS, 1.2), LOAD)
    assert centre == pytest.approx(math.sqrt(400 * 440) * PS)
    share = (centre - 400 * PS) / (40 * PS)
    assert value == pytest.approx(1.8 - 0.6 * share)


@pytest.mark.parametrize("direct", [1.4, 1.6])
def test_centre_error_is_absolute_over_the_bound(direct):
    row = centre_error((400 * PS, 1.8), (440 * PS, 1.2), LOAD, direct)
    assert row["error"] == pytest.approx(row["interpolated"] - direct)
    assert row["ratio"] == pytest.approx(abs(row["error"]) / (0.05 * direct))


@pytest.mark.parametrize("direct, bound", [(0.29, 15e-3), (0.30, 15e-3), (0.31, 15.5e-3)])
def test_bound_is_the_greater_of_five_percent_and_fifteen_millivolts(direct, bound):
    row = centre_error((400 * PS, 0.5), (440 * PS, 0.4), LOAD, direct)
    assert row["bound"] == pytest.approx(bound)
    assert row["bound"] == pytest.approx(immunity.bound(direct))


@pytest.mark.parametrize("left, right, direct", [
    ((440 * PS, 1.2), (400 * PS, 1.8), 1.5),
    ((400 * PS, 1.8), (400 * PS, 1.2), 1.5),
    ((400 * PS, math.nan), (440 * PS, 1.2), 1.5),
    ((400 * PS, 1.8), (440 * PS, 1.2), 0.0),
    ((400 * PS, 1.8), (440 * PS, 1.2), math.inf),
])
def test_centre_error_refuses_garbled_corners(left, right, direct):
    with pytest.raises(WallError):
        centre_error(left, right, LOAD, direct)


def test_match_finds_a_width_within_rounding_only():
    values = {400 * PS * (1 + 0.005 * 20): "a"}
    assert match(values, 400 * PS * 1.1) == "a"
    with pytest.raises(WallError):
        match(values, 400 * PS * 1.1001)


# ------------------------------------------------------------------------------------------
# Command and report
# ------------------------------------------------------------------------------------------

def test_steps_are_percentages():
    assert steps_of("10,5,2,1") == pytest.approx((0.10, 0.05, 0.02, 0.01))


@pytest.mark.parametrize("text", ["10,x", "", "-5", "0", "nan"])
def test_garbled_steps_fail(text):
    with pytest.raises(WallError):
        steps_of(text)


def test_command_fails_on_garbled_steps_and_missing_config(tmp_path, capsys):
    assert main(["--steps", "ten", "--report", str(tmp_path / "wall.md")]) == 2
    assert main(["--config", str(tmp_path / "nokit.toml"), "--report",
                 str(tmp_path / "wall.md")]) == 2
    assert not (tmp_path / "wall.md").exists()
    assert "nokit.toml" in capsys.readouterr().err


def test_report_names_its_generator_and_run():
    widths, heights, rail = sweep([80, 40, 2, 2, 2])
    edge = widths[2]
    row = centre_error((edge, 1.8), (edge * 1.1, 1.2), LOAD, 1.4)
    row["step"] = 0.1
    result = {"cell": "sky130_fd_sc_hd__buf_1", "pin": "A", "kind": "low", "load": LOAD,
              "corner": "tt", "states": ["none"], "vdd": 1.8, "bracket": (50 * PS, 200 * PS),
              "edge": edge, "failing": edge + 0.05 * PS, "rounds": 11, "widths": widths,
              "heights": heights, "rail": rail, "foot": 5, "span": span(edge, widths, 5),
              "cells": {"straddling": [row], "past": [row], "foot": [row]},
              "log": [{"label": "sweep", "points": 8, "transients": 40}], "seconds": 3.0}
    text = report(result, "20261220T000000Z-0000000", "python -m irna.studies.wall")
    assert "Generated file" in text and "`python -m irna.studies.wall`" in text
    assert "20261220T000000Z-0000000" in text
    assert "| 102.00 | 1.000 | 1.800 (rail) |" in text
    assert "| 10% |" in text


def test_help_prints(capsys):
    with pytest.raises(SystemExit) as stop:
        wall.main(["--help"])
    assert stop.value.code == 0
    assert "band steps in % of W" in capsys.readouterr().out
