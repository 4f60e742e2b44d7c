import numpy as np
import pytest

from kavth.cell.characterise import bilinear

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.004, 0.02, 0.1]


def plane(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y


TABLE = [[plane(x, y) for y in LOADS] for x in SLEWS]


@pytest.mark.parametrize("x, y", [
    (0.03, 0.01),       # inside, off the grid in both axes
    (0.15, 0.06),       # last interval of both axes
    (0.2, 0.07),        # on the last x, between y points
    (0.011, 0.0011),    # just inside the first corner
], ids=["inside", "last interval", "last x", "first corner"])
def test_exact_on_a_bilinear_function(x, y):
    assert bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(plane(x, y), rel=1e-12)


def test_grid_points():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(TABLE[i][j], rel=1e-12)


def test_corners_differ():
    corners = np.asarray(TABLE)[[0, 0, -1, -1], [0, -1, 0, -1]]
    assert len(set(corners)) == 4


@pytest.mark.parametrize("x, y", [(0.005, 0.01), (0.25, 0.01), (0.1, 0.0005), (0.1, 0.2)])
def test_outside_the_table(x, y):
    with pytest.raises(ValueError, match="outside the table"):
        bilinear(SLEWS, LOADS, TABLE, x, y)


def test_shape_mismatch():
    with pytest.raises(ValueError, match="does not match"):
        bilinear(SLEWS, LOADS, np.transpose(TABLE), 0.1, 0.01)
    with pytest.raises(ValueError, match="does not match"):
        bilinear(SLEWS, LOADS, [row[:-1] for row in TABLE], 0.1, 0.01)


def test_blend_of_a_curved_table():
    x_index = [0, 1, 3]
    y_index = [0, 1, 2, 4]
    table = [[x * x + y for y in y_index] for x in x_index]

    # (1.5, 2.5) sits a quarter into the cell (1..3, 2..4), whose corners are 3, 5, 11, 13;
    # the blend is .75*.75*3 + .75*.25*5 + .25*.75*11 + .25*.25*13 = 5.5, against 4.75 exactly
    assert bilinear(x_index, y_index, table, 1.5, 2.5) == pytest.approx(5.5, rel=1e-12)
