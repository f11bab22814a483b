# ------------------------------------------------------------------------------------------
# test_table.py - bilinear interpolation, limits and serialisation of Table2D
# ------------------------------------------------------------------------------------------

import numpy as np
import pytest

from irna.table import Table2D, TableError

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 11.0],
          [6.0, 13.0, 30.0]]


@pytest.fixture
def table():
    return Table2D(INDEX_1, INDEX_2, VALUES)


# ------------------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("x1, x2, expected", [
    # first cell, both halves: (1 + 2 + 3 + 7) / 4
    (1.5, 15.0, 3.25),
    # last cell, both halves: (7 + 11 + 13 + 30) / 4
    (3.0, 35.0, 15.25),
    # last cell, u 0.75, v 0.2: 0.25*0.8*7 + 0.75*0.8*13 + 0.25*0.2*11 + 0.75*0.2*30
    (3.5, 26.0, 14.25),
    # first row of cells, last column: u 0.5, v 0.5 of 2, 4, 7, 11
    (1.5, 35.0, 6.0),
])
def test_interpolation_off_grid(table, x1, x2, expected):
    assert table(x1, x2) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("x1, x2, expected", [
    (2.0, 35.0, 9.0),      # on index_1 line: 7 + 0.5 * (11 - 7)
    (3.0, 20.0, 10.0),     # on index_2 line: 7 + 0.5 * (13 - 7)
    (2.0, 20.0, 7.0),      # inner node
    (4.0, 50.0, 30.0),     # far corner, last interval
    (1.0, 10.0, 1.0),      # near corner
])
def test_interpolation_on_grid_lines(table, x1, x2, expected):
    assert table(x1, x2) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("x1, x2, name", [(0.999, 20.0, "index_1"), (4.001, 20.0, "index_1"),
                                          (2.0, 9.99, "index_2"), (2.0, 50.01, "index_2")])
def test_outside_range_fails(table, x1, x2, name):
    with pytest.raises(TableError, match=f"{name} value .* lies outside"):
        table(x1, x2)


# ------------------------------------------------------------------------------------------
# Construction
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("index_1", [[1.0, 1.0, 4.0], [1.0, 4.0, 2.0]])
def test_index_not_rising_fails(index_1):
    with pytest.raises(TableError, match="index_1 does not rise strictly"):
        Table2D(index_1, INDEX_2, VALUES)


def test_index_2_not_rising_fails():
    with pytest.raises(TableError, match="index_2 does not rise strictly"):
        Table2D(INDEX_1, [10.0, 50.0, 20.0], VALUES)


def test_shape_mismatch_fails():
    with pytest.raises(TableError, match=r"values are \(3, 2\), indices 3 x 3"):
        Table2D(INDEX_1, INDEX_2, [row[:2] for row in VALUES])
    with pytest.raises(TableError, match="values are"):
        Table2D(INDEX_1, INDEX_2, np.array(VALUES).T[:2])


def test_single_point_index_fails():
    with pytest.raises(TableError, match="at least two points"):
        Table2D([1.0], INDEX_2, [VALUES[0]])


def test_non_finite_value_fails():
    values = [row[:] for row in VALUES]
    values[1][2] = float("nan")
    with pytest.raises(TableError, match="non-finite"):
        Table2D(INDEX_1, INDEX_2, values)


# ------------------------------------------------------------------------------------------
# Serialisation
# ------------------------------------------------------------------------------------------

def test_round_trip(table):
    data = table.as_dict()
    assert data == {"index_1": INDEX_1, "index_2": INDEX_2, "values": VALUES}
    again = Table2D.from_dict(data)
    assert again.as_dict() == data
    assert again(3.5, 26.0) == table(3.5, 26.0)


@pytest.mark.parametrize("key", ["index_1", "index_2", "values"])
def test_from_dict_missing_key_fails(table, key):
    data = table.as_dict()
    del data[key]
    with pytest.raises(TableError, match=f"table lacks {key}"):
        Table2D.from_dict(data)
