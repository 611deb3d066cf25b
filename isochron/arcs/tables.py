"""Table indices, interpolation as STA does it, and the unseen-point check."""

import random
from dataclasses import dataclass

import numpy as np

SLEW_FIRST, SLEW_LAST = 0.0186e-9, 2.5074e-9
LOAD_FIRST, LOAD_LAST = 1e-15, 300e-15
POINTS = 10
UNSEEN_PER_TABLE = 4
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
