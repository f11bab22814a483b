# ------------------------------------------------------------------------------------------
# test_window.py - probe windows: their ends, and misses of a table against them
# ------------------------------------------------------------------------------------------

import pytest

from irna import immunity
from irna.immunity import ImmunityError, Window, misses, surely_within, undecided, window
from irna.table import Table2D

SHARE = immunity.PROBE_SHARE


@pytest.mark.parametrize("guess, low, high", [
    (0.2, 0.2 - 0.0075, 0.2 + 0.0075),        # floor side: 7.5 mV each way
    (1.0, 1.0 / 1.025, 1.0 / 0.975),          # 5% side: 24.4 mV down, 25.6 mV up
])
def test_window_ends_by_hand(guess, low, high):
    found = window(guess, SHARE)
    assert found == pytest.approx((low, high), abs=1e-12)
    for end in found:
        assert abs(end - guess) == pytest.approx(SHARE * immunity.bound(end), abs=1e-12)


def test_window_ends_either_side_of_the_bound_knee():
    # The knee of max(5% of H, 15 mV) lies at 0.3 V; the high end of 0.293 V crosses it
    knee = immunity.BOUND_FLOOR / immunity.BOUND_SHARE
    below, above = window(0.2920, SHARE), window(0.2930, SHARE)
    assert below.high == pytest.approx(0.2995, abs=1e-12) and below.high < knee
    assert above.high == pytest.approx(0.2930 / 0.975, abs=1e-12) and above.high > knee
    for found, guess in ((below, 0.2920), (above, 0.2930)):
        assert found.high - SHARE * immunity.bound(found.high) == pytest.approx(guess, abs=1e-12)


def test_value_just_inside_and_just_past_each_end():
    found = window(1.0, SHARE)
    assert surely_within(1.0, found, SHARE)
    assert not surely_within(1.0 + 1e-6, found, SHARE)
    assert not surely_within(1.0 - 1e-6, found, SHARE)

    # A table value that moved by half the window is decided only at the whole bound
    assert not surely_within(1.0125, found, SHARE)
    assert surely_within(1.0125, found, 1.0)


def corner_table():
    # Every corner differs, so interpolation is tested off the grid in both axes
    return Table2D([1e-10, 2e-10, 4e-10], [1e-15, 3e-15], [[0.90, 0.95], [0.80, 0.86], [0.70, 0.77]])


def test_window_probe_is_no_miss_where_the_table_lies_inside_it():
    table = corner_table()
    centre = (3e-10, 2e-15)
    value = table(*centre)
    assert value == pytest.approx(0.7825)
    probes = {centre: window(value, SHARE)}
    assert misses(table, probes, SHARE) == []
    assert undecided(table, probes, SHARE) == []


@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_window_probe_the_table_left_is_undecided_and_an_error(shift):
    table = corner_table()
    centre = (3e-10, 2e-15)
    probes = {centre: window(table(*centre) + shift, SHARE)}
    assert undecided(table, probes, SHARE) == [centre]
    with pytest.raises(ImmunityError, match="undecided"):
        misses(table, probes, SHARE)


def test_measured_probes_and_windows_together():
    table = corner_table()
    inside, outside, boxed = (1.5e-10, 2e-15), (3e-10, 1.5e-15), (3e-10, 2e-15)
    probes = {inside: table(*inside) + 0.001, outside: table(*outside) + 0.05,
              boxed: Window(*window(table(*boxed), SHARE))}
    found = misses(table, probes, SHARE)
    assert [(w, c) for w, c, _ in found] == [outside]
    assert found[0][2] == pytest.approx(0.05 / immunity.bound(table(*outside) + 0.05))


def test_final_probes_bisect_only_undecided_windows_off_the_grid():
    # The table has grown a width line through one probe since its window was taken
    table = corner_table()
    grid = immunity.Grid([1e-10, 2e-10, 4e-10], [1e-15, 3e-15])
    kept, moved, on_grid = (3e-10, 2e-15), (1.5e-10, 2e-15), (2e-10, 1e-15)
    probes = {kept: window(table(*kept), SHARE), moved: window(table(*moved) + 0.06, SHARE),
              on_grid: window(table(*on_grid) + 0.06, SHARE)}
    off, settle = immunity.final_probes(table, grid, probes)
    assert sorted(off) == sorted([kept, moved])
    assert settle == [(*moved, pytest.approx(table(*moved)))]
