# ------------------------------------------------------------------------------------------
# test_screen.py - state screening on the 3 x 3 grid
# ------------------------------------------------------------------------------------------

import pytest

from irna import immunity
from irna.immunity import Grid, ImmunityError, bound, kept_states, screen_points

# At H = 0.8 V the playback bound is 40 mV, so the cut lies 80 mV above the worst state
WORST = 0.8
CUT = WORST + immunity.SCREEN_BOUNDS * bound(WORST)


def test_cut_is_twice_the_playback_bound():
    assert CUT == pytest.approx(0.88)


@pytest.mark.parametrize("order", [("s0", "s1"), ("s1", "s0")])
def test_state_just_inside_the_cut_is_kept(order):
    heights = dict(zip(order, ([WORST] * 9, [CUT - 1e-4] * 9)))
    assert set(kept_states(heights)) == {"s0", "s1"}


@pytest.mark.parametrize("order", [("s0", "s1"), ("s1", "s0")])
def test_state_just_outside_the_cut_is_screened_out(order):
    heights = dict(zip(order, ([WORST] * 9, [CUT + 1e-4] * 9)))
    assert kept_states(heights) == [order[0]]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_each_state_worst_somewhere_is_kept(order):
    # a is worst at the first point, b at the last; both are kept whatever the order
    first = [0.5] + [1.0] * 8
    last = [1.0] * 8 + [0.5]
    assert set(kept_states(dict(zip(order, (first, last))))) == {"a", "b"}


def test_state_close_at_one_point_only_is_kept():
    heights = {"worst": [0.8] * 9, "far": [1.2] * 8 + [0.85]}
    assert kept_states(heights) == ["worst", "far"]


def test_worst_is_taken_per_point_not_over_the_screen():
    # c is never the least, yet within the cut of the least at point 2
    heights = {"a": [0.40, 1.00], "b": [1.00, 0.70], "c": [1.00, 0.76]}
    assert kept_states(heights) == ["a", "b", "c"]


def test_floor_of_the_bound_sets_the_cut_at_small_heights():
    # At 0.1 V the bound is its 15 mV floor, so the cut is 30 mV
    assert kept_states({"a": [0.1], "b": [0.129]}) == ["a", "b"]
    assert kept_states({"a": [0.1], "b": [0.131]}) == ["a"]


@pytest.mark.parametrize("heights", [{}, {"a": [0.8, 0.8], "b": [0.8]}, {"a": [], "b": []},
                                     {"a": [0.8], "b": [float("nan")]}])
def test_missing_or_garbled_heights_fail(heights):
    with pytest.raises(ImmunityError):
        kept_states(heights)


def test_screen_takes_ends_and_middle_of_each_axis():
    grid = Grid([1, 2, 3, 4, 5], [10, 20, 30, 40])
    assert screen_points(grid) == [(w, c) for w in (1, 3, 5) for c in (10, 30, 40)]


def test_screen_points_are_grid_points():
    grid = immunity.Grid([1e-12 * 10 ** (k / 3) for k in range(11)],
                         [0.5e-15 * 10 ** (k / 3) for k in range(7)])
    for width, load in screen_points(grid):
        assert width in grid.widths and load in grid.loads
    assert len(screen_points(grid)) == 9


class Stop(Exception):
    pass


def test_one_state_runs_no_screen():
    probe = {"pins": {"A": {"states": ["none"]}}}

    class Runner:
        def run(self, *args, **kwargs):
            raise Stop("a session was started")

    found = immunity.screen_states(None, probe, "A", "low", Grid([1, 2, 3], [1, 2, 3]),
                                   Runner(), {}, [])
    assert found == {"states": ["none"], "kept": ["none"], "points": 0, "transients": 0}
