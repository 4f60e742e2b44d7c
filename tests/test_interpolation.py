import numpy as np
import pytest

from kavth.cell.characterise import bilinear

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.004, 0.02, 0.1]


def curved(x, y):
    return 0.02 + 1.5 * x * x + 30 * y ** 3 + 2 * x * y


TABLE = [[curved(x, y) for y in LOADS] for x in SLEWS]


def blend(x, y, i, j):
    """The four grid values around (x, y) in grid cell (i, j), weighted by hand."""
    u = (x - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (y - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    return ((1 - u) * (1 - v) * curved(SLEWS[i], LOADS[j]) + u * (1 - v) * curved(SLEWS[i + 1], LOADS[j])
            + (1 - u) * v * curved(SLEWS[i], LOADS[j + 1]) + u * v * curved(SLEWS[i + 1], LOADS[j + 1]))


def last_interval(x_index, y_index, table, x, y):
    """A wrong lookup that always blends the last cell of the table."""
    i, j = len(x_index) - 2, len(y_index) - 2
    u = (x - x_index[i]) / (x_index[i + 1] - x_index[i])
    v = (y - y_index[j]) / (y_index[j + 1] - y_index[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


# point and the grid cell it lies in
OFF_GRID = {
    "x only": (0.03, 0.004, 0, 1),
    "y only": (0.05, 0.01, 1, 1),
    "both": (0.03, 0.01, 0, 1),
    "last x interval": (0.15, 0.002, 1, 0),
    "last y interval": (0.02, 0.06, 0, 2),
    "first corner": (0.011, 0.0011, 0, 0),
}


@pytest.mark.parametrize("x, y, i, j", OFF_GRID.values(), ids=OFF_GRID.keys())
def test_between_grid_points(x, y, i, j):
    assert bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(blend(x, y, i, j), rel=1e-12)


@pytest.mark.parametrize("x, y, i, j", OFF_GRID.values(), ids=OFF_GRID.keys())
def test_cases_catch_a_last_interval_lookup(x, y, i, j):
    # every case above would fail a lookup that ignores where the point lies
    assert last_interval(SLEWS, LOADS, TABLE, x, y) != pytest.approx(blend(x, y, i, j), rel=1e-6)


def test_grid_points():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(TABLE[i][j], rel=1e-12)


def test_corners_differ():
    corners = np.asarray(TABLE)[[0, 0, -1, -1], [0, -1, 0, -1]]
    assert len(set(corners)) == 4


@pytest.mark.parametrize("x, y", [(0.0099, 0.01), (0.2001, 0.01), (0.1, 0.00099), (0.1, 0.1001),
                                  (float("nan"), 0.01), (0.1, float("nan"))])
def test_outside_the_table(x, y):
    with pytest.raises(ValueError, match="outside the table"):
        bilinear(SLEWS, LOADS, TABLE, x, y)


def test_shape_mismatch():
    with pytest.raises(ValueError, match="does not match"):
        bilinear(SLEWS, LOADS, np.transpose(TABLE), 0.1, 0.01)
    with pytest.raises(ValueError, match="does not match"):
        bilinear(SLEWS, LOADS, [row[:-1] for row in TABLE], 0.1, 0.01)


def test_value_that_is_not_a_number():
    table = np.array(TABLE)
    table[0, 1] = np.nan
    with pytest.raises(ValueError):
        bilinear(SLEWS, LOADS, table, 0.03, 0.01)


@pytest.mark.parametrize("x_index", [[0.01, 0.2, 0.05], [0.01, 0.05, 0.05]], ids=["out of order", "repeated"])
def test_index_that_does_not_rise(x_index):
    with pytest.raises(ValueError):
        bilinear(x_index, LOADS, TABLE, 0.03, 0.01)


def test_blend_of_a_curved_table():
    x_index = [0, 1, 3]
    y_index = [0, 1, 2, 4]
    table = [[x * x + y for y in y_index] for x in x_index]

    # (1.5, 2.5) sits a quarter into the cell (1..3, 2..4), whose corners are 3, 5, 11, 13;
    # the blend is .75*.75*3 + .75*.25*5 + .25*.75*11 + .25*.25*13 = 5.5, against 4.75 exactly
    assert bilinear(x_index, y_index, table, 1.5, 2.5) == pytest.approx(5.5, rel=1e-12)
