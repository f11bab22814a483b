# ------------------------------------------------------------------------------------------
# test_band.py - rail-edge band, probe choice and axis growth
# ------------------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from irna import immunity
from irna.immunity import Grid, band_grid, centres, grow, inside, cell_around, merge, misses
from irna.table import Table2D

WIDTHS = [10e-12, 21.5e-12, 46.4e-12, 100e-12, 215e-12, 464e-12, 1e-9]
LOADS = [0.5e-15, 2e-15, 8e-15, 32e-15]

# Rail edge W*(C) on each base column, rising with load
EDGE = [(0.5e-15, 30e-12), (2e-15, 60e-12), (8e-15, 120e-12), (32e-15, 240e-12)]


def test_band_puts_the_edge_on_its_corners():
    grid = band_grid(Grid(list(WIDTHS), list(LOADS)), EDGE)
    ratio = immunity.BAND_RATIO

    # Each band width has the load at which the edge, log-linear between columns, meets it
    band = [w for w in grid.widths if 30e-12 * 0.999 <= w <= 240e-12 * 1.001]
    assert band
    edge_w = np.log([w for _, w in EDGE])
    edge_c = np.log([c for c, _ in EDGE])
    for width in band:
        load = math.exp(np.interp(math.log(width), edge_w, edge_c))
        assert min(abs(math.log(c / load)) for c in grid.loads) < 0.01
    assert min(abs(math.log(w / 30e-12)) for w in band) < 0.01

    steps = np.diff(np.log(band))
    assert np.all(steps <= math.log(ratio) * 1.001)
    assert grid.loads[0] == LOADS[0] and grid.loads[-1] == LOADS[-1]
    assert grid.widths[0] == WIDTHS[0] and grid.widths[-1] == WIDTHS[-1]


def test_band_adds_a_tail_past_the_widest_edge():
    grid = band_grid(Grid(list(WIDTHS), list(LOADS)), EDGE)
    for factor in immunity.TAIL_FACTORS:
        assert min(abs(math.log(w / (240e-12 * factor))) for w in grid.widths) < 0.01


def test_band_without_an_edge_is_the_base_grid():
    grid = Grid(list(WIDTHS), list(LOADS))
    assert band_grid(grid, []) is grid


@pytest.mark.parametrize("edge", [[(0.5e-15, 60e-12)], [(0.5e-15, 60e-12), (2e-15, 60e-12)]])
def test_edge_that_does_not_move_with_load_is_resolved_in_width(edge):
    grid = band_grid(Grid(list(WIDTHS), list(LOADS)), edge)
    near = [w for w in grid.widths if 60e-12 / 1.3 < w < 60e-12 * 1.3]
    assert len(near) >= 5
    assert np.all(np.diff(np.log(near)) <= math.log(immunity.BAND_RATIO) * 1.001)
    assert grid.loads == LOADS


def test_merge_keeps_one_of_values_closer_than_one_percent():
    assert merge([1.0, 1.005, 2.0]) == [1.0, 2.0]
    assert merge([1.0, 1.02]) == [1.0, 1.02]
    assert merge([1.0, 0.995], keep=(1.0,)) == [1.0]
    assert merge([0.995, 1.0], keep=(1.0,)) == [1.0]


def table(values):
    return Table2D([1.0, 2.0, 4.0], [1.0, 3.0], values)


def test_probes_pass_over_cells_within_the_bound():
    grid = Grid([1.0, 2.0, 4.0], [1.0, 3.0])

    # Corners 0.80 to 0.84 V spread 40 mV, within 5% of 0.80 V; 0.80 to 1.20 V do not
    flat = table([[0.80, 0.84], [0.80, 0.84], [0.80, 0.80]])
    assert centres(grid, flat, 1.0) == []
    steep = table([[1.20, 1.80], [0.80, 0.84], [0.80, 0.80]])
    assert centres(grid, steep, 1.0) == [(math.sqrt(2.0), math.sqrt(3.0))]
    assert len(centres(grid)) == 2


def test_probe_just_past_and_just_inside_a_spread_of_one_bound():
    grid = Grid([1.0, 2.0], [1.0, 3.0])
    # At 0.2 V the bound is its 15 mV floor
    inside_bound = Table2D([1.0, 2.0], [1.0, 3.0], [[0.2149, 0.2], [0.2, 0.2]])
    past_bound = Table2D([1.0, 2.0], [1.0, 3.0], [[0.2151, 0.2], [0.2, 0.2]])
    assert centres(grid, inside_bound, 1.0) == []
    assert len(centres(grid, past_bound, 1.0)) == 1


def test_growth_takes_the_worst_misses_first():
    saved = immunity.MAX_ADDED
    immunity.MAX_ADDED = 1
    try:
        for missed in ([(1.5, 2.0, 0.6), (3.0, 2.5, 0.9)], [(3.0, 2.5, 0.9), (1.5, 2.0, 0.6)]):
            grid = Grid([1.0, 2.0, 4.0], [1.0, 3.0])
            assert grow(grid, missed) == ([3.0], [2.5])
            assert grid.widths == [1.0, 2.0, 3.0, 4.0] and grid.loads == [1.0, 2.5, 3.0]
            assert grow(grid, [(1.5, 2.0, 2.0)]) == ([], [])
    finally:
        immunity.MAX_ADDED = saved


def test_later_rounds_probe_only_inside_missed_cells():
    grid = Grid([1.0, 2.0, 4.0], [1.0, 3.0])
    region = cell_around(grid, 1.5, 2.0)
    assert region == (1.0, 2.0, 1.0, 3.0)
    assert inside((1.2, 1.5), [region]) and not inside((3.0, 1.5), [region])
    assert inside((3.0, 1.5), None)


def test_misses_just_past_and_just_inside_half_the_bound():
    flat = Table2D([1.0, 2.0], [1.0, 2.0], [[1.0, 1.0], [1.0, 1.0]])

    # Near 1.025 V half the bound is 25.6 mV
    assert misses(flat, {(1.5, 1.5): 1.0255}, 0.5) == []
    assert len(misses(flat, {(1.5, 1.5): 1.0258}, 0.5)) == 1
