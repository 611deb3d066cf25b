"""Table indices, interpolation as STA does it, and the unseen-point check."""

import random
from dataclasses import dataclass

import numpy as np

SLEW_FIRST, SLEW_LAST = 0.0186e-9, 2.5074e-9
LOAD_FIRST, LOAD_LAST = 1e-15, 300e-15
POINTS = 10
UNSEEN_PER_TABLE = 4
FILL_GRID_CHECKS = 2
FILL_INTERIOR_CHECKS = 4
ERROR_FRACTION = 0.05
ERROR_FLOOR = 2e-12


def geometric(first, last, count=POINTS):
    return [float(f"{value:.5g}") for value in np.geomspace(first, last, count)]


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple

    @classmethod
    def standard(cls, load_last=LOAD_LAST):
        return cls(tuple(geometric(SLEW_FIRST, SLEW_LAST)), tuple(geometric(LOAD_FIRST, load_last)))

    @property
    def middle(self):
        return len(self.slews) // 2, len(self.loads) // 2


def bilinear(slews, loads, values, slew, load):
    """Linear in each index between the two nearest points, extrapolated linearly outside."""
    x, y, table = np.asarray(slews), np.asarray(loads), np.asarray(values)
    i = int(np.clip(np.searchsorted(x, slew) - 1, 0, len(x) - 2))
    j = int(np.clip(np.searchsorted(y, load) - 1, 0, len(y) - 2))
    u = (slew - x[i]) / (x[i + 1] - x[i])
    v = (load - y[j]) / (y[j + 1] - y[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def allowed_error(direct):
    return max(ERROR_FRACTION * abs(direct), ERROR_FLOOR)


def unseen_slews(grid, corner_name):
    """Off-grid slews shared by every table of a corner: the last interval and three drawn intervals."""
    draw = random.Random(f"unseen slews {corner_name}")
    count = len(grid.slews) - 1
    others = list(range(count - 1))
    if len(others) >= UNSEEN_PER_TABLE - 1:
        intervals = [count - 1] + draw.sample(others, UNSEEN_PER_TABLE - 1)
    else:
        intervals = [count - 1] + [draw.randrange(count) for _ in range(UNSEEN_PER_TABLE - 1)]
    return [grid.slews[i] + draw.uniform(0.3, 0.7) * (grid.slews[i + 1] - grid.slews[i]) for i in intervals]


def unseen_loads(grid, label):
    """Off-grid loads for one table, the first in the last interval."""
    draw = random.Random(f"unseen loads {label}")
    count = len(grid.loads) - 1
    intervals = [count - 1] + [draw.randrange(max(count - 1, 1)) for _ in range(UNSEEN_PER_TABLE - 1)]
    return [grid.loads[i] + draw.uniform(0.3, 0.7) * (grid.loads[i + 1] - grid.loads[i]) for i in intervals]


def worst_unseen(grid, values, points):
    """(worst error over the allowed error, the point, table value, direct value) for [(slew, load, direct)]."""
    worst = None
    for slew, load, direct in points:
        table = bilinear(grid.slews, grid.loads, values, slew, load)
        ratio = abs(table - direct) / allowed_error(direct)
        if worst is None or ratio > worst[0]:
            worst = (ratio, (slew, load), table, direct)
    if worst is None:
        raise ValueError("no unseen point was run")
    return worst


def separable_fill(column, row, middle_slew, middle_load):
    """D(S, C) = D(S, C0) + D(S0, C) - D(S0, C0) from the cross through the middle point (S0, C0).

    `column` holds the values at C0 for every slew and `row` those at S0 for every load.
    """
    column, row = np.asarray(column, dtype=float), np.asarray(row, dtype=float)
    if not np.all(np.isfinite(column)) or not np.all(np.isfinite(row)):
        raise ValueError("the cross has a value that is not finite")
    centre = column[middle_slew]
    if row[middle_load] != centre:
        raise ValueError(f"the cross meets at two values, {centre!r} and {row[middle_load]!r}")
    return (column[:, None] + row[None, :] - centre).tolist()


@dataclass(frozen=True)
class CheckPoint:
    """A point where a fill is checked by a direct run; `cell` is its grid index, None off the grid."""

    kind: str  # corner, grid or off-grid
    slew: float
    load: float
    cell: tuple = None


def fill_check_points(grid, off_grid_slews, label):
    """The four table corners, then interior points off the cross drawn with a seed from `label`.

    Interior points are grid points off the cross and off-grid points in both axes, the first of
    them in the last interval of both. Off-grid slews come from `off_grid_slews`, which must hold
    one in the last slew interval first, because a driver edge is made for each of them in advance.
    """
    draw = random.Random(f"fill check {label}")
    last_slew, last_load = len(grid.slews) - 1, len(grid.loads) - 1
    middle_slew, middle_load = grid.middle
    corners = [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load)]
    points = [CheckPoint("corner", grid.slews[i], grid.loads[j], (i, j)) for i, j in corners]
    off_cross = [(i, j) for i in range(len(grid.slews)) for j in range(len(grid.loads))
                 if i != middle_slew and j != middle_load and (i, j) not in corners]
    chosen = draw.sample(off_cross, min(FILL_GRID_CHECKS, len(off_cross)))
    points += [CheckPoint("grid", grid.slews[i], grid.loads[j], (i, j)) for i, j in chosen]

    slews = list(off_grid_slews)
    if not slews or not grid.slews[-2] < slews[0] < grid.slews[-1]:
        raise ValueError(f"{label}: the first off-grid slew must lie in the last slew interval")
    for number in range(FILL_INTERIOR_CHECKS - len(chosen)):
        if number == 0:
            slew, interval = slews[0], last_load - 1
        else:
            slew, interval = draw.choice(slews), draw.randrange(last_load)
        low, high = grid.loads[interval], grid.loads[interval + 1]
        points.append(CheckPoint("off-grid", slew, low + draw.uniform(0.3, 0.7) * (high - low)))
    return points

