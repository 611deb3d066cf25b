"""The centre of every grid cell of the three_state_enable tables, run with our own edges and bench."""

import os
import statistics
from dataclasses import replace

import numpy as np

from . import kit as kit_module
from . import pool as workers
from .arcs import tables
from .arcs.grids import all_slews, cell_grid
from .arcs.groups import delay_table, transition_table
from .arcs.logic import ENABLE
from .arcs.tasks import arc_tasks
from .corners import load_corner
from .liberty.header import read_header
from .liberty.reader import read_library, text

CELL = "sg13g2_ebufn_2"


class CentreError(RuntimeError):
    pass


def _array(group, name, where):
    try:
        found = group.get_array(name)
    except (AttributeError, ValueError, TypeError):
        found = None
    if found is None:
        raise CentreError(f"{where}: no {name}")
    return np.asarray(found, dtype=float)


def enable_tables(library, cell=CELL):
    """{(pin, output, edge): (slews in s, index loads in F, delays, transitions)} of the cell's
    three_state_enable groups, as the library writes them."""
    parsed = read_library(library, CentreError)
    templates = {text(group.args[0]): group for group in parsed.get_groups("lu_table_template")}
    found_cell = next((group for group in parsed.get_groups("cell") if text(group.args[0]) == cell), None)
    if found_cell is None:
        raise CentreError(f"{library}: no cell {cell}")
    found = {}
    for pin_group in found_cell.get_groups("pin"):
        for timing in pin_group.get_groups("timing"):
            if text(timing.get("timing_type")) != ENABLE:
                continue
            pin, output = text(timing.get("related_pin")), text(pin_group.args[0])
            for edge in ("rise", "fall"):
                delay, transition = (next(iter(timing.get_groups(name)), None)
                                     for name in (delay_table(edge), transition_table(edge)))
                if delay is None or transition is None:
                    continue
                where = f"{library}: {cell} {pin}->{output} {ENABLE} {edge}"
                template = templates.get(text(delay.args[0]))
                if template is None:
                    raise CentreError(f"{where}: template {text(delay.args[0])} is not in the library")
                slews = _array(template, "index_1", where)[0] * 1e-9
                loads = _array(template, "index_2", where)[0] * 1e-12
                found[(pin, output, edge)] = (slews, loads, _array(delay, "values", where) * 1e-9,
                                              _array(transition, "values", where) * 1e-9)
    if not found:
        raise CentreError(f"{library}: {cell} has no {ENABLE} tables")
    return found


def centres(slews, loads):
    """(row, column, slew, load) of the arithmetic centre of every grid cell."""
    return [(row, column, (slews[row] + slews[row + 1]) / 2, (loads[column] + loads[column + 1]) / 2)
            for row in range(len(slews) - 1) for column in range(len(loads) - 1)]


def corner_centres(corner_name, library, jobs=None, corners_file="corners.toml", build="build"):
    """Every cell centre of each enable table of one corner: table and ngspice values and the ratio."""
    kit = kit_module.find_kit()
    corner = load_corner(corners_file, kit, corner_name)
    header = read_header(kit.typ_liberty)
    written = enable_tables(library)
    grid = cell_grid(CELL)
    with workers.open_pool(jobs or os.cpu_count(), kit, build, header, True) as pool:
        wanted = {}
        for slews, loads, _, _ in written.values():
            for _, _, slew, _ in centres(slews, loads):
                wanted[slew] = True
        unseen = tables.unseen_slews(grid, corner.name)
        edges = workers.driver_edges(pool, corner, sorted(all_slews(CELL, grid) | set(wanted) | set(unseen)))[0]
        tasks = [task for task in arc_tasks(kit, corner, CELL, header, grid, edges, unseen) if task.kind == ENABLE]
        jobs_list, keys = [], []
        for task in tasks:
            key = (task.pin, task.output, task.output_edge)
            if key not in written:
                raise CentreError(f"{library}: no {ENABLE} {task.output_edge} tables of {CELL} {task.pin}->{task.output}")
            slews, loads, delays, transitions = written[key]
            offset = loads[0] - task.loads[0]
            if not np.allclose(loads - offset, task.loads, rtol=1e-3, atol=1e-18):
                raise CentreError(f"{library}: the {ENABLE} index of {CELL} is not the characterisation's loads "
                                  "plus one offset")
            points = [(slew, load - offset) for _, _, slew, load in centres(slews, loads)]
            jobs_list.append((replace(task, edges=edges[task.input_edge]), points, delays.tolist(), transitions.tolist()))
            keys.append((key, offset))
        done = pool.map(workers.points_job, jobs_list, chunksize=1)
    rows = []
    for (key, offset), job, result in zip(keys, jobs_list, done):
        if result.error:
            raise CentreError(f"{corner.name}: {result.error}")
        slews, loads, delays, transitions = written[key]
        for (row, column, slew, load), (_, external, delay, transition) in zip(centres(slews, loads), result.unseen):
            for name, values, direct in ((delay_table(key[2]), delays, delay), (transition_table(key[2]), transitions,
                                                                                 transition)):
                value = tables.bilinear(slews, loads, values, slew, load)
                rows.append({"corner": corner.name, "table": f"{CELL}/{key[0]}->{key[1]}/{ENABLE}/{name}",
                             "row": row, "column": column, "slew": slew, "load": external, "table_value": value,
                             "direct": direct, "ratio": abs(value - direct) / tables.allowed_error(direct)})
    return rows


def markdown(rows, command, commit):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    lines = ["# Enable tables between their points", "",
             f"Generated by `{command}` at commit {commit}. `{CELL}` enables Z from `TE_B`, and its enable delay falls "
             "through zero as `TE_B` slows and rises steeply with load, so its enable tables bend more than any other. "
             "Each committed library's `three_state_enable` delay and transition tables are read at the centre of "
             "every grid cell and compared with a run of our own bench there, with our own driver edge at that slew. "
             "The bound is 5 % or 2 ps, whichever is larger. Loads are external capacitors.", "",
             "| corner | cells | worst table | at slew (ps) | at load (fF) | table (ps) | ngspice (ps) | share of the bound "
             "| cells past the bound |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        mine = [row for row in rows if row["corner"] == corner]
        worst = max(mine, key=lambda row: row["ratio"])
        past = sum(row["ratio"] > 1 for row in mine)
        lines.append(f"| {corner} | {len(mine)} | {worst['table']} | {worst['slew'] * 1e12:.4g} | "
                     f"{worst['load'] * 1e15:.4g} | {worst['table_value'] * 1e12:.2f} | {worst['direct'] * 1e12:.2f} | "
                     f"{worst['ratio']:.2f} | {past} |")
    past = [row for row in rows if row["ratio"] > 1]
    ratios = [row["ratio"] for row in rows]
    lines += ["", f"Over {len(rows)} centres the median share of the bound is {statistics.median(ratios):.2f}."]
    if past:
        lines += ["", "## Past the bound", "", "| corner | table | slew (ps) | load (fF) | table (ps) | ngspice (ps) | "
                  "share |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {row['corner']} | {row['table']} | {row['slew'] * 1e12:.4g} | {row['load'] * 1e15:.4g} | "
                  f"{row['table_value'] * 1e12:.2f} | {row['direct'] * 1e12:.2f} | {row['ratio']:.2f} |" for row in past]
    else:
        lines += ["", "Every centre is within the bound."]
    return "\n".join(lines) + "\n"
