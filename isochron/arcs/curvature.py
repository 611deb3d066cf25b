"""The grid cell of a table where bilinear lookup is predicted to err most against its bound."""

import math
from dataclasses import dataclass, field, replace

from ..spice.tally import Tally
from . import groups, tables
from .logic import ENABLE
from .model import cell_groups, group_label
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


# Points that a probe found between the grid points of a table, run at their corner as unseen points
# of every group of that kind: (slew, external load) of the enable delay of sg13g2_ebufn_2 at a slow
# TE_B, where the four drawn unseen points and signoff's between-points had passed.
FIXED_POINTS = {("sg13g2_ebufn_2", "ff_1p26V_m40C", ENABLE): ((1200e-12, 8e-15), (1650e-12, 6e-15))}
CURVATURE = "curvature"


@dataclass
class CurvedCell:
    """One cell's curvature checks: {group label: [check row]}, the fixed points' rows, and its runs."""
    rows: dict = field(default_factory=dict)
    fixed: list = field(default_factory=list)
    tally: Tally = field(default_factory=Tally)
    error: str = None


def curvature_points(label, group, runs, corner):
    """{output edge: [(slew, load)]}: the curvature point of each table of a written group, then any
    fixed point of its cell, corner and kind."""
    points = {}
    for edge in groups.OUTPUT_EDGES:
        if groups.delay_table(edge) not in group.tables:
            continue
        task = next(result.task for (side, found_edge), result in runs.items() if found_edge == edge)
        for name in (groups.delay_table(edge), groups.transition_table(edge)):
            if name in group.tables:
                row, column, slew, load, _ = curvature_point(task.slews, task.loads, group.tables[name],
                                                             f"{label}/{name} at {corner.name}")
                points.setdefault(edge, [])
                if (slew, load) not in points[edge]:
                    points[edge].append((slew, load))
        for point in FIXED_POINTS.get((task.cell, corner.name, task.kind), ()):
            if point not in points[edge]:
                points[edge].append(point)
    return points


def curvature_plan(results, merged, corner, cells):
    """({cell: [(label, group, runs, points)]}, {id(result): (result, [(slew, load)])}): every written
    table's curvature point and the runs that cover it. A cell whose sweep already failed is skipped."""
    plans, wanted = {}, {}
    for name in cells:
        if any(result.error for result in results if result.task.cell == name):
            continue
        plans[name] = []
        for pin, output, kind, group, runs in cell_groups(results, merged, name):
            label = group_label(name, pin, output, kind, group)
            points = curvature_points(label, group, runs, corner)
            plans[name].append((label, group, runs, points))
            for state in group.states:
                for edge, found in points.items():
                    result = runs.get((state.side, edge))
                    if result is None:
                        continue
                    wanted.setdefault(id(result), (result, []))
                    wanted[id(result)][1].extend(point for point in found if point not in wanted[id(result)][1])
    return plans, wanted


def _fixed_rows(name, label, group, grid, views, runs, points, direct, corner, kind):
    """The table and direct values at the fixed points of one group."""
    rows = []
    for edge, found in points.items():
        for slew, load in found:
            if (slew, load) not in FIXED_POINTS.get((name, corner.name, kind), ()):
                continue
            for table_name, position in ((groups.delay_table(edge), 0), (groups.transition_table(edge), 1)):
                value = tables.bilinear(grid.slews, grid.loads, group.tables[table_name], slew, load)
                measured = max(direct[id(runs[(view.side, edge)])][(slew, load)][position]
                               for view in views if (view.side, edge) in runs)
                rows.append({"table": f"{label}/{table_name}", "slew": slew, "load": load, "table_value": value,
                             "direct": measured, "ratio": abs(value - measured) / tables.allowed_error(measured)})
    return rows


def curvature_rows(plan, direct, corner, curved):
    """Fills one cell's CurvedCell with the check rows of its plan from the direct values
    {id(result): {(slew, load): (delay, slew)}}."""
    for label, group, runs, points in plan:
        views = []
        for state in group.states:
            view = groups.State(state.side, state.sense, state.tables, {})
            for edge, found in points.items():
                result = runs.get((state.side, edge))
                if result is not None:
                    view.unseen[edge] = [(slew, load, *direct[id(result)][(slew, load)]) for slew, load in found]
            views.append(view)
        task = next(iter(runs.values())).task
        grid = tables.Grid(tuple(task.slews), tuple(task.loads))
        rows = groups.unseen_checks(label, grid, replace(group, states=views), f"{label} at {corner.name}")
        for row in rows:
            row["check"] = CURVATURE
        curved.rows[label] = rows
        curved.fixed += _fixed_rows(task.cell, label, group, grid, views, runs, points, direct, corner, task.kind)
    return curved
