"""The grid cell of a table where bilinear lookup is predicted to err most against its bound."""

import math

from .tables import allowed_error


TIE = 1e-6


class CurvatureError(ValueError):
    pass


def _second(axis, values, index):
    """Second divided difference at an inner index point, which is the second derivative of a parabola."""
    left = (values[index] - values[index - 1]) / (axis[index] - axis[index - 1])
    right = (values[index + 1] - values[index]) / (axis[index + 1] - axis[index])
    return 2 * (right - left) / (axis[index + 1] - axis[index - 1])


def _cell_second(axis, values, low):
    """Second derivative over the interval low to low + 1: the larger of its inner ends' figures, so a
    cell at the table's edge, which has one inner end, is judged like any other."""
    inner = [index for index in (low, low + 1) if 0 < index < len(axis) - 1]
    return max((abs(_second(axis, values, index)) for index in inner), default=0.0)


def _checked(slews, loads, values, label):
    if len(slews) < 2 or len(loads) < 2:
        raise CurvatureError(f"{label}: a table needs two points on each axis")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise CurvatureError(f"{label}: the table is not {len(slews)} by {len(loads)}")
    table = []
    for row_index, row in enumerate(values):
        found = []
        for column_index, value in enumerate(row):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CurvatureError(f"{label}: cell ({row_index}, {column_index}) holds {value!r}, not a number")
            found.append(float(value))
        table.append(found)
    return table


def predicted(slews, loads, values, row, column):
    """Bilinear error predicted at the centre of cell (row, column): h^2/8 times the second derivative
    along slew plus k^2/8 times that along load, each of its size."""
    step, span = slews[row + 1] - slews[row], loads[column + 1] - loads[column]
    along_slew = [sum(values[index][column + side] for side in (0, 1)) / 2 for index in range(len(slews))]
    along_load = [sum(values[row + side][index] for side in (0, 1)) / 2 for index in range(len(loads))]
    return step * step / 8 * _cell_second(slews, along_slew, row) + span * span / 8 * _cell_second(loads, along_load, column)


def curvature_point(slews, loads, values, label):
    """(row, column, slew, load, predicted ratio) of the cell whose predicted error is the largest
    share of the 5 % or 2 ps bound at its centre. Ties go to the first cell by row, then column, so a
    flat table picks its first cell. Ratios within a part in a million of each other count as a tie,
    so rounding in the axes cannot decide one."""
    table = _checked(slews, loads, values, label)
    best = None
    for row in range(len(slews) - 1):
        for column in range(len(loads) - 1):
            centre = sum(table[row + i][column + j] for i in (0, 1) for j in (0, 1)) / 4
            ratio = predicted(slews, loads, table, row, column) / allowed_error(centre)
            if best is None or ratio > best[4] * (1 + TIE):
                best = (row, column, (slews[row] + slews[row + 1]) / 2, (loads[column] + loads[column + 1]) / 2,
                        ratio)
    return best
