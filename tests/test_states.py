# ------------------------------------------------------------------------------------------
# test_states.py - the lead state bisected, the other states checked just below it
# ------------------------------------------------------------------------------------------

import math

import pytest

from irna import immunity
from irna.immunity import ABOVE, ImmunityError, Point, measure_states, worst_over_states

VDD = 1.8
RES = immunity.RESOLUTION


class Fake:
    """Sessions on states with known failure heights (None: rail); bisection lands within
    one resolution above the height, as the deck's does, and counts 7 transients."""

    def __init__(self, heights):
        self.heights = heights
        self.labels = []

    def __call__(self, session, label):
        self.labels.append((label, len(session)))
        self.guesses = getattr(self, "guesses", {})
        self.narrow = getattr(self, "narrow", {})
        for (state, _), items in session.points.items():
            for item in items:
                self.guesses[(label, state)] = item[2]
                self.narrow[(label, state)] = item[6]
        found = {}
        for (state, kind), items in session.points.items():
            true = self.heights[state]
            for width, load, guess, check, low, high, _ in items:
                if check:
                    fails = true is not None and check > true
                    found[(state, kind, width, load)] = Point(check, "fails" if fails else "passes", 1)
                elif high and true is not None and low < true <= high:
                    found[(state, kind, width, load)] = Point(high, "within", 2, low)
                elif true is None:
                    found[(state, kind, width, load)] = Point(VDD, "rail", 1)
                else:
                    found[(state, kind, width, load)] = Point(true + RES / 2, "converged", 7)
        return found


def least(heights, lead, order):
    points = {}
    fake = Fake(heights)
    measure_states(fake, {"low": [(1e-10, 1e-15, 0.0)]}, {"low": lambda w, c: lead}, list(order),
                   points, VDD, "grid")
    point, state = worst_over_states(points, list(order), "low", 1e-10, 1e-15)
    return point, state, points, fake


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_lead_least_others_pass_their_check(order):
    point, state, points, fake = least({"a": 0.800, "b": 0.850}, "a", order)
    assert state == "a" and point.height == pytest.approx(0.800 + RES / 2)
    assert points[("b", "low", 1e-10, 1e-15)].status == ABOVE
    assert [label for label, count in fake.labels if count] == ["grid", "grid checks"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_other_state_lower_than_the_lead_is_bisected(order):
    point, state, points, fake = least({"a": 0.850, "b": 0.800}, "a", order)
    assert state == "b" and point.height == pytest.approx(0.800 + RES / 2)
    assert [label for label, count in fake.labels if count] == ["grid", "grid checks",
                                                                 "grid bisections"]


def test_other_state_just_inside_and_just_past_the_check():
    # The check lies one resolution below the lead's H (0.8005): a state failing at 0.7995
    # passes it, one failing at 0.7994 is bisected
    _, state, _, _ = least({"a": 0.800, "b": 0.7996}, "a", ("a", "b"))
    assert state == "a"
    _, state, _, _ = least({"a": 0.800, "b": 0.7994}, "a", ("a", "b"))
    assert state == "b"


def test_least_matches_bisection_of_every_state_within_the_resolution():
    heights = {"s0": 0.81, "s1": 0.7993, "s2": 0.80, "s3": None}
    point, _, _, _ = least(heights, "s2", heights)
    truth = min(h for h in heights.values() if h is not None)
    assert truth < point.height <= truth + RES


def test_rail_lead_checks_at_the_supply():
    point, state, points, _ = least({"a": None, "b": None}, "a", ("a", "b"))
    assert point.status == "rail" and point.height == VDD
    assert points[("b", "low", 1e-10, 1e-15)].status == "rail"
    point, state, _, _ = least({"a": None, "b": 1.2}, "a", ("a", "b"))
    assert state == "b" and point.status == "converged"


def test_lead_without_a_result_has_the_others_bisected():
    assert immunity.check_height(Point(0.5, "error", 3), VDD) == 0.0
    assert immunity.check_height(Point(0.5, "nonconverged", 24), VDD) == 0.0
    assert immunity.check_height(Point(0.0005, "converged", 9), VDD) == 0.0
    assert immunity.check_height(Point(0.8, "converged", 7), VDD) == pytest.approx(0.8 - RES)
    assert immunity.check_height(Point(VDD, "rail", 1), VDD) == VDD


def test_check_with_another_status_fails():
    def broken(session, label):
        return {(state, kind, w, c): Point(1.0, "error" if check else "converged", 1)
                for (state, kind), items in session.points.items() for w, c, _, check, *_ in items}
    with pytest.raises(ImmunityError, match="gave status error"):
        measure_states(broken, {"low": [(1e-10, 1e-15, 0.0)]}, {"low": lambda w, c: "a"},
                       ["a", "b"], {}, VDD, "grid")


def test_lower_bounds_alone_give_no_height():
    points = {("a", "low", 1.0, 1.0): Point(0.8, ABOVE, 1)}
    with pytest.raises(ImmunityError, match="no state has a measured height"):
        worst_over_states(points, ["a"], "low", 1.0, 1.0)


def resolved(entries):
    """Points dict from (state, W, C, H, status) entries of the low kind."""
    return {(state, "low", w, c): Point(h, status, 1) for state, w, c, h, status in entries}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_lead_is_the_least_state_at_the_nearest_resolved_point(order):
    # a is least at narrow W, b at wide W; the query points lie nearer one or the other
    points = resolved([("a", 1e-11, 1e-15, 0.9, "converged"), ("b", 1e-11, 1e-15, 1.0, "converged"),
                       ("a", 1e-9, 1e-15, 0.85, "converged"), ("b", 1e-9, 1e-15, 0.80, "converged")])
    lead = immunity.nearest_least(points, list(order), "low")
    assert lead(2e-11, 1e-15) == "a"
    assert lead(5e-10, 2e-15) == "b"


def test_lead_passes_over_lower_bounds_and_partial_points():
    # At the first point b holds only a lower bound, so a is least there; the second point
    # lacks b and is not resolved, although it lies nearer
    points = resolved([("a", 1e-11, 1e-15, 0.9, "converged"), ("b", 1e-11, 1e-15, 0.85, ABOVE),
                       ("a", 1e-10, 1e-15, 0.5, "converged")])
    assert immunity.nearest_least(points, ["a", "b"], "low")(1e-10, 1e-15) == "a"
    points[("b", "low", 1e-10, 1e-15)] = Point(0.4, "converged", 7)
    assert immunity.nearest_least(points, ["a", "b"], "low")(1e-10, 1e-15) == "b"


def test_lead_without_a_resolved_point_fails():
    points = resolved([("a", 1e-11, 1e-15, 0.9, "converged")])
    with pytest.raises(ImmunityError, match="no point has a result in every state"):
        immunity.nearest_least(points, ["a", "b"], "low")


# ------------------------------------------------------------------------------------------
# Probe windows over several states
# ------------------------------------------------------------------------------------------

def probed(heights, lead, order, guess):
    points = {}
    fake = Fake(heights)
    measure_states(fake, {"low": [(1e-10, 1e-15, guess)]}, {"low": lambda w, c: lead},
                   list(order), points, VDD, "probes", immunity.PROBE_SHARE)
    point, state = worst_over_states(points, list(order), "low", 1e-10, 1e-15)
    return point, state, points, fake


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_window_lead_and_others_above_its_low_end_give_the_window(order):
    limits = immunity.window(0.80, immunity.PROBE_SHARE)
    point, state, points, fake = probed({"a": 0.801, "b": 0.790}, "a", order, 0.80)
    assert state == "a" and point.status == "within"
    assert (point.low, point.height) == pytest.approx(limits)
    assert points[("b", "low", 1e-10, 1e-15)].height == pytest.approx(limits.low)
    assert [label for label, count in fake.labels if count] == ["probes", "probes checks"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_other_state_below_the_window_is_bisected_and_least(order):
    limits = immunity.window(0.80, immunity.PROBE_SHARE)
    low_state = limits.low - 0.002
    point, state, _, fake = probed({"a": 0.801, "b": low_state}, "a", order, 0.80)
    assert state == "b" and point.status == "converged"
    assert point.height == pytest.approx(low_state + RES / 2)
    assert [label for label, count in fake.labels if count] == \
        ["probes", "probes checks", "probes bisections"]


def test_window_check_height_is_its_low_end():
    assert immunity.check_height(Point(0.82, "within", 2, 0.78), VDD) == 0.78


def test_state_that_fails_its_check_is_searched_from_a_span_below_it():
    _, state, _, fake = least({"a": 0.850, "b": 0.800}, "a", ("a", "b"))
    assert state == "b"
    check = 0.850 + RES / 2 - RES
    assert fake.guesses[("grid bisections", "b")] == pytest.approx(check - immunity.WARM_SPAN)
    assert fake.narrow[("grid bisections", "b")] == 0
    assert fake.narrow[("grid", "a")] == 1
