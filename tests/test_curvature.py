import math

import pytest

from isochron.arcs.curvature import CurvatureError, curvature_point, predicted
from isochron.arcs.tables import bilinear

PS = 1e-12
SLEWS = [10e-12, 20e-12, 40e-12, 80e-12, 160e-12]
LOADS = [1e-15, 3e-15, 9e-15, 27e-15]


def table(function):
    return [[function(slew, load) for load in LOADS] for slew in SLEWS]


def test_prediction_is_the_bilinear_error_of_a_quadratic():
    # Bilinear lookup of a x^2 + b y^2 errs at a cell's centre by exactly a h^2 / 4 + b k^2 / 4.
    values = table(lambda slew, load: 50 * PS + 2e9 * slew ** 2 + 3e17 * load ** 2)
    for row, column in ((0, 0), (2, 1), (3, 2)):
        slew = (SLEWS[row] + SLEWS[row + 1]) / 2
        load = (LOADS[column] + LOADS[column + 1]) / 2
        exact = 50 * PS + 2e9 * slew ** 2 + 3e17 * load ** 2
        error = bilinear(SLEWS, LOADS, values, slew, load) - exact
        assert predicted(SLEWS, LOADS, values, row, column) == pytest.approx(error, rel=1e-9, abs=0)


# On even axes the second differences alone decide, so a kink at one inner point puts the largest
# prediction in the two cells beside it, and the first of those wins the tie.
EVEN_SLEWS = [10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12]
EVEN_LOADS = [1e-15, 2e-15, 3e-15, 4e-15, 5e-15]


@pytest.mark.parametrize("kink", [1, 2, 3])
def test_kink_along_slew_picks_the_cell_before_it(kink):
    values = [[100 * PS + 30 * PS * abs(index - kink)] * len(EVEN_LOADS) for index in range(len(EVEN_SLEWS))]
    row, column, slew, load, ratio = curvature_point(EVEN_SLEWS, EVEN_LOADS, values, "t")
    assert (row, column) == (kink - 1, 0) and ratio > 0
    assert slew == (EVEN_SLEWS[row] + EVEN_SLEWS[row + 1]) / 2 and load == (EVEN_LOADS[0] + EVEN_LOADS[1]) / 2


@pytest.mark.parametrize("kink", [1, 3])
def test_kink_along_load_picks_the_cell_before_it(kink):
    values = [[100 * PS + 30 * PS * abs(index - kink) for index in range(len(EVEN_LOADS))] for _ in EVEN_SLEWS]
    assert curvature_point(EVEN_SLEWS, EVEN_LOADS, values, "t")[:2] == (0, kink - 1)


def test_wider_cell_wins_over_equal_curvature():
    values = table(lambda slew, load: 50 * PS + 2e9 * slew ** 2)
    assert curvature_point(SLEWS, LOADS, values, "t")[:2] == (len(SLEWS) - 2, 0)


@pytest.mark.parametrize("first", [True, False])
def test_tie_goes_to_the_first_cell_in_either_order(first):
    # Two equal bumps, one along slew and one along load, put their largest predictions in two cells.
    values = [[100 * PS] * len(LOADS) for _ in SLEWS]
    bumps = [(2, 0), (0, 2)] if first else [(0, 2), (2, 0)]
    for row, column in bumps:
        values[row][column] += 20 * PS
    found = curvature_point(SLEWS, LOADS, values, "t")
    again = curvature_point(SLEWS, LOADS, [list(row) for row in values], "t")
    assert found == again
    ratios = {}
    for row in range(len(SLEWS) - 1):
        for column in range(len(LOADS) - 1):
            centre = sum(values[row + i][column + j] for i in (0, 1) for j in (0, 1)) / 4
            ratios[(row, column)] = predicted(SLEWS, LOADS, values, row, column) / max(0.05 * centre, 2 * PS)
    best = max(ratios.values())
    assert (found[0], found[1]) == min(cell for cell, ratio in ratios.items() if ratio == best)


def test_unequal_peaks_in_both_orders_pick_the_larger():
    for small, large in (((1, 0), (3, 2)), ((3, 2), (1, 0))):
        values = [[100 * PS] * len(LOADS) for _ in SLEWS]
        values[small[0]][small[1]] += 10 * PS
        values[large[0]][large[1]] += 60 * PS
        row, column, _, _, _ = curvature_point(SLEWS, LOADS, values, "t")
        assert abs(row - large[0]) <= 1 and abs(column - large[1]) <= 1


def test_flat_table_picks_its_first_cell():
    assert curvature_point(SLEWS, LOADS, [[7 * PS] * len(LOADS) for _ in SLEWS], "t")[:2] == (0, 0)


@pytest.mark.parametrize("value", [None, "fast", math.nan])
def test_missing_or_garbled_value_names_the_table_and_cell(value):
    values = [[50 * PS] * len(LOADS) for _ in SLEWS]
    values[3][1] = value
    with pytest.raises(CurvatureError, match=r"inv A->Y cell_rise: cell \(3, 1\) holds"):
        curvature_point(SLEWS, LOADS, values, "inv A->Y cell_rise")


def test_short_row_fails():
    values = [[50 * PS] * len(LOADS) for _ in SLEWS]
    values[2] = values[2][:-1]
    with pytest.raises(CurvatureError, match="is not 5 by 4"):
        curvature_point(SLEWS, LOADS, values, "t")
