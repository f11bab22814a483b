# ------------------------------------------------------------------------------------------
# test_neighbours.py - order of a session's points and the neighbours of each
# ------------------------------------------------------------------------------------------

from irna.immunity import Session, order_points

WIDTHS = (3e-10, 2e-10, 1e-10)
LOADS = (1e-15, 2e-15)


def ordered(points):
    session = Session()
    for width, load in points:
        session.add("none", "low", width, load)
    return order_points(session.points[("none", "low")])


def test_full_grid_columns_widest_first_with_their_neighbours():
    points, near = ordered([(w, c) for c in reversed(LOADS) for w in WIDTHS])
    assert [(p[0], p[1]) for p in points] == [(w, c) for c in LOADS for w in WIDTHS]
    assert near["warm"] == [0, 1, 2, 0, 4, 5]
    assert near["older"] == [0, 0, 1, 0, 0, 4]
    assert near["side"] == [0, 0, 0, 0, 2, 3]
    assert near["diagonal"] == [0, 0, 0, 0, 1, 2]
    assert near["far"] == [0, 0, 0, 0, 0, 1]


def test_width_missing_from_the_column_before_leaves_its_neighbours_out():
    points, near = ordered([(3e-10, 1e-15), (1e-10, 1e-15)] + [(w, 2e-15) for w in WIDTHS])
    assert [(p[0], p[1]) for p in points][2:] == [(w, 2e-15) for w in WIDTHS]
    assert near["side"] == [0, 0, 0, 0, 2]
    assert near["diagonal"] == [0, 0, 0, 1, 0]
    assert near["far"] == [0, 0, 0, 0, 1]
