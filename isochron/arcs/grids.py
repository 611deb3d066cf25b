"""The slew and load index of each cell and kind of arc."""

from . import tables
from .logic import COMBINATIONAL, DISABLE, ENABLE

# Load index past the standard 300 fF, for cells that drive long wires
LAST_LOAD = {"sg13g2_buf_8": 2.4e-12}
# Cells whose slew index gains the geometric midpoints of its last intervals. The enable delay of
# sg13g2_ebufn_2 falls steeply with a slow TE_B, and between the standard points 843 ps and 1454 ps
# it missed an unseen point by -19.74 % at ff_1p32V_m40C (design review T16).
DENSE_SLEWS = {"sg13g2_ebufn_2": 3}
# Arcs whose tables gain points inside some index intervals, in templates of their own:
# {(cell, kind): (slew intervals from the end, load intervals from the start, parts an interval)}.
# The enable delay of sg13g2_ebufn_2 falls through zero as TE_B slows and rises steeply with load,
# and between the points of its own slew index its rise table missed the centres of cells by up to
# 3.37 times the bound at slews from 975 ps and loads from 1.4 fF to 34 fF. Halving those intervals
# still left 1.01 at 2348 ps and 20.6 fF at ff_1p32V_m40C, so the last four slew intervals and the
# first six load intervals are cut in three (reports/enable_centres.md).
KIND_GRIDS = {("sg13g2_ebufn_2", ENABLE): (4, 6, 3)}


def inner_points(values, intervals, parts):
    """Points that cut each chosen interval into `parts` geometric steps."""
    found = []
    for low, high in list(zip(values[:-1], values[1:]))[intervals]:
        found += [float(f"{low * (high / low) ** (step / parts):.5g}") for step in range(1, parts)]
    return found


def kind_grid(name, kind, grid):
    """The grid of one kind of arc of a cell: its cell's grid, refined where KIND_GRIDS says."""
    if (name, kind) not in KIND_GRIDS:
        return grid
    slew_count, load_count, parts = KIND_GRIDS[(name, kind)]
    slews = list(grid.slews) + inner_points(grid.slews, slice(len(grid.slews) - 1 - slew_count, None), parts)
    loads = list(grid.loads) + inner_points(grid.loads, slice(0, load_count), parts)
    return tables.Grid(tuple(sorted(slews)), tuple(sorted(loads)))


def all_slews(name, grid):
    """Every slew index point that the cell's arcs run at."""
    return {slew for kind in (COMBINATIONAL, ENABLE, DISABLE) for slew in kind_grid(name, kind, grid).slews}


def cell_grid(name, grid=None):
    """The grid of one cell: the one given, else the standard grid to the cell's last load, with the
    midpoints of its last slew intervals where DENSE_SLEWS names the cell."""
    if grid is not None:
        return grid
    found = tables.Grid.standard(LAST_LOAD.get(name, tables.LOAD_LAST))
    dense = DENSE_SLEWS.get(name, 0)
    if not dense:
        return found
    slews = list(found.slews)
    middles = [float(f"{(low * high) ** 0.5:.5g}") for low, high in zip(slews[-dense - 1:-1], slews[-dense:])]
    return tables.Grid(tuple(sorted(slews + middles)), found.loads)
