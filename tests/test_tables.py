import pytest

from isochron.arcs.tables import Grid, allowed_error, bilinear, unseen_loads, unseen_slews, worst_unseen

SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0, 40.0, 80.0)
VALUES = [[1.0, 2.0, 4.0, 7.0],
          [3.0, 5.0, 8.0, 13.0],
          [6.0, 9.0, 15.0, 20.0]]


def test_bilinear_off_grid_in_both_axes():
    # u = 0.25, v = 0.5: 0.375 * 2 + 0.125 * 5 + 0.375 * 4 + 0.125 * 8
    assert bilinear(SLEWS, LOADS, VALUES, 1.25, 30.0) == pytest.approx(3.875, rel=1e-15)


def test_bilinear_in_last_interval_of_both_axes():
    # u = 0.5, v = 0.25: 0.375 * 8 + 0.375 * 15 + 0.125 * 13 + 0.125 * 20
    assert bilinear(SLEWS, LOADS, VALUES, 3.0, 50.0) == pytest.approx(12.75, rel=1e-15)


def test_bilinear_at_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, slew, load) == VALUES[i][j]


def test_bilinear_below_first_point_extrapolates():
    # u = v = -0.5: 2.25 * 1 - 0.75 * 3 - 0.75 * 2 + 0.25 * 5
    assert bilinear(SLEWS, LOADS, VALUES, 0.5, 5.0) == pytest.approx(-0.25, abs=1e-15)
    assert bilinear(SLEWS, LOADS, VALUES, 0.0, 10.0) == pytest.approx(-1.0, abs=1e-15)


def test_allowed_error():
    assert allowed_error(100e-12) == pytest.approx(5e-12, rel=1e-12, abs=0)
    assert allowed_error(-100e-12) == pytest.approx(5e-12, rel=1e-12, abs=0)
    assert allowed_error(10e-12) == 2e-12
    assert allowed_error(40e-12) == pytest.approx(2e-12, rel=1e-12, abs=0)


def _flat(value):
    return Grid((1e-11, 1e-10, 1e-9), (1e-15, 1e-14, 1e-13)), [[value] * 3 for _ in range(3)]


@pytest.mark.parametrize("factor, outside", [(1.0501, True), (1.0499, False)])
def test_worst_unseen_at_five_percent(factor, outside):
    direct = 200e-12
    grid, values = _flat(direct * factor)
    ratio, point, table, found = worst_unseen(grid, values, [(5e-11, 5e-14, direct)])
    assert (ratio > 1) is outside
    assert ratio == pytest.approx(0.0501 / 0.05 if outside else 0.0499 / 0.05, rel=1e-9)
    assert (point, found) == ((5e-11, 5e-14), direct)
    assert table == pytest.approx(direct * factor, rel=1e-12, abs=0)


@pytest.mark.parametrize("offset, outside", [(2.01e-12, True), (1.99e-12, False)])
def test_worst_unseen_at_two_picosecond_floor(offset, outside):
    direct = 10e-12
    grid, values = _flat(direct + offset)
    ratio = worst_unseen(grid, values, [(5e-11, 5e-14, direct)])[0]
    assert (ratio > 1) is outside
    assert ratio == pytest.approx(offset / 2e-12, rel=1e-9)


def test_worst_unseen_picks_the_worse_point_in_either_order():
    grid, values = _flat(100e-12)
    mild = (2e-11, 2e-15, 99e-12)
    bad = (5e-10, 5e-14, 90e-12)
    for points in ([mild, bad], [bad, mild]):
        ratio, point, table, direct = worst_unseen(grid, values, points)
        assert (point, direct) == (bad[:2], bad[2])
        assert ratio == pytest.approx(10e-12 / (0.05 * 90e-12))


def test_worst_unseen_of_no_points_raises():
    grid, values = _flat(1e-10)
    with pytest.raises(ValueError, match="no unseen point"):
        worst_unseen(grid, values, [])


def _interval(axis, value):
    inside = [k for k in range(len(axis) - 1) if axis[k] < value < axis[k + 1]]
    assert len(inside) == 1 and value not in axis
    return inside[0]


def test_unseen_slews_are_deterministic_and_off_grid():
    grid = Grid.standard()
    slews = unseen_slews(grid, "tt_1p20V_25C")
    assert slews == unseen_slews(grid, "tt_1p20V_25C")
    assert len(slews) == 4
    intervals = [_interval(grid.slews, slew) for slew in slews]
    assert intervals[0] == len(grid.slews) - 2


def test_unseen_loads_are_deterministic_and_off_grid():
    grid = Grid.standard()
    label = "sg13g2_inv_1 A(rise) -> Y [no side pins] at tt_1p20V_25C"
    loads = unseen_loads(grid, label)
    assert loads == unseen_loads(grid, label)
    assert len(loads) == 4
    intervals = [_interval(grid.loads, load) for load in loads]
    assert intervals[0] == len(grid.loads) - 2
