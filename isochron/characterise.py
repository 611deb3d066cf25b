"""One corner's characterisation: driver edges, arc sweeps, checks and the Liberty file."""

import functools
import json
import multiprocessing
import os
import queue
import signal
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import kit as kit_module
from .arcs import capacitance, cellrun, groups, logic, measure, tables, threestate
from .arcs.capacitance import CapacitanceError
from .arcs.chosen import CHOSEN, run_slews
from .arcs.curvature import curvature_point
from .arcs.grouping import GroupingError, check_agreement, check_pin, read_grouping
from .arcs.cellrun import ArcTask
from .arcs.logic import COMBINATIONAL, DISABLE, ENABLE
from .arcs.threestate import ThreeStateError
from .corners import load_corner
from .interrupt import Interrupted, leave_to_parent
from .liberty import writer
from .reports import commit, pending_rows
from .liberty.header import read_header
from .progress import Progress
from .spice import pull
from .spice.bench import Bench, source_code_digest
from .spice.cache import Cache
from .stimulus import driver, spline
from .stimulus.driver import Edge, find_edge
from .wires import wireload
from .wires.layers import corner_layers

EDGES = ("rise", "fall")
# Load index past the standard 300 fF, for cells that drive long wires
LAST_LOAD = {"sg13g2_buf_8": 2.4e-12}
# Cells whose slew index gains the geometric midpoints of its last intervals. The enable delay of
# sg13g2_ebufn_2 falls steeply with a slow TE_B, and between the standard points 843 ps and 1454 ps
# it missed an unseen point by -19.74 % at ff_1p32V_m40C (design review T16).
DENSE_SLEWS = {"sg13g2_ebufn_2": 3}
# Points that a probe found between the grid points of a table, run at their corner as unseen points
# of every group of that kind: (slew, external load) of the enable delay of sg13g2_ebufn_2 at a slow
# TE_B, where the four drawn unseen points and signoff's between-points had passed.
FIXED_POINTS = {("sg13g2_ebufn_2", "ff_1p26V_m40C", ENABLE): ((1200e-12, 8e-15), (1650e-12, 6e-15))}
CURVATURE = "curvature"
_worker = {}


# Arcs whose tables gain points inside some index intervals, in templates of their own:
# {(cell, kind): (slew intervals from the end, load intervals from the start, parts an interval)}.
# The enable delay of sg13g2_ebufn_2 falls through zero as TE_B slows and rises steeply with load,
# and between the points of its own slew index its rise table missed the centres of cells by up to
# 3.37 times the bound at slews from 975 ps and loads from 1.4 fF to 34 fF. Halving those intervals
# still left 1.01 at 2348 ps and 20.6 fF at ff_1p32V_m40C, so the last four slew intervals and the
# first six load intervals are cut in three (reports/enable_centres.md).
KIND_GRIDS = {("sg13g2_ebufn_2", ENABLE): (4, 6, 3)}


def _inner(values, intervals, parts):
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
    slews = list(grid.slews) + _inner(grid.slews, slice(len(grid.slews) - 1 - slew_count, None), parts)
    loads = list(grid.loads) + _inner(grid.loads, slice(0, load_count), parts)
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


def measurement_digest(header):
    """Changes whenever the code or a parameter that turns vectors into numbers changes."""
    return source_code_digest(measure, cellrun, capacitance, driver, spline, tables, threestate, pull) + repr(header)


def _start_worker(counter, kit_root, build, header, use_cache):
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    kit = kit_module.find_kit(kit_root)
    folder = Path(build) / "run" / f"w{number}"
    cache = Cache(Path(build) / "cache" / "results.sqlite") if use_cache else None
    _worker.update(kit=kit, bench=Bench(kit, folder, cache, measurement_digest(header)))
    # After ngspice has started, so that no handler of its own takes the signal.
    leave_to_parent()


def _counted(job):
    """A worker's job that also reports the seconds spent inside ngspice's analyses during the call: a
    result dict gets 'spice_seconds', a tuple one more element and any other result an attribute."""
    @functools.wraps(job)
    def counted(argument):
        session = _worker["bench"].session
        before = session.seconds
        result = job(argument)
        spent = session.seconds - before
        if isinstance(result, dict):
            return result | {"spice_seconds": spent}
        if isinstance(result, tuple):
            return (*result, spent)
        result.spice_seconds = spent
        return result
    return counted


@_counted
def _driver_job(job):
    corner, direction, target = job
    bench, kit = _worker["bench"], _worker["kit"]
    clock = time.perf_counter()
    bench.use(f"driver_{corner.name}", "driver.sp", **driver.driver_fields(kit, corner))
    key = bench.key([f"driver edge {direction} {target:.6e}"])
    cached = bench.cache.get(key) if bench.cache is not None else None
    if cached is not None:
        return Edge.from_dict(cached), 1, 0, time.perf_counter() - clock
    before = bench.runs
    edge, _ = find_edge(bench, corner, direction, target)
    if bench.cache is not None:
        bench.cache.put(key, edge.as_dict())
    return edge, 0, bench.runs - before, time.perf_counter() - clock


@_counted
def _probe_job(task):
    return cellrun.run_probe(_worker["bench"], _worker["kit"], task)


@_counted
def _check_job(job):
    task, probe = job
    return cellrun.run_fill_check(_worker["bench"], _worker["kit"], task, probe, task.fill_points)


@_counted
def _row_job(job):
    task, slew_index, known = job
    return cellrun.run_row(_worker["bench"], _worker["kit"], task, slew_index, known)


@_counted
def _unseen_job(job):
    task, delays, slews = job
    return cellrun.run_unseen(_worker["bench"], _worker["kit"], task, delays, slews)


@_counted
def _points_job(job):
    task, points, delays, slews = job
    return cellrun.run_points(_worker["bench"], _worker["kit"], task, points, delays, slews)


def _probe_state(probes):
    """A side state with its probe values as tables, so that states merge as their full grids would."""
    first = probes[0].task
    state = groups.State(first.side, first.sense, {})
    for probe in probes:
        edge = probe.task.output_edge
        state.tables[groups.delay_table(edge)] = probe.values("delay")
        state.tables[groups.transition_table(edge)] = probe.values("slew")
    return state


def group_key(task):
    """Tasks that may share timing groups: one pin and output, one kind of arc and one bench."""
    return task.cell, task.output, task.pin, task.kind, task.pull


def _grid_size(task):
    return len(task.slews) * len(task.loads)


def _probe_size(task):
    """The first load at every slew and the cross: 28 points of a 10 x 10 grid."""
    middle_load = len(task.loads) // 2
    return len(task.slews) + len(task.loads) - 1 + (len(task.slews) - 1 if middle_load else 0)


def fill_record(task, check, full=None, off_grid=None):
    """What the fill of one shared grid did: its worst error per table at the check points and, once
    fallen back, the full grid's error at the check's off-grid points."""
    record = {"arc": f"{task.pin}->{task.output}", "kind": task.kind, "input_edge": task.input_edge,
              "output_edge": task.output_edge, "state": " ".join(f"{pin}={level}" for pin, level in task.side)
              or "no side pins", "pull": task.pull, "filled": check.filled, "checked": len(check.points),
              "tables": {}}
    for name, quantity in ((groups.delay_table(task.output_edge), "delay"),
                           (groups.transition_table(task.output_edge), "slew")):
        ratio, point, fill, direct = check.worst(quantity)
        record["tables"][name] = {"ratio": ratio, "kind": point.kind, "slew": point.slew, "load": point.load,
                                  "fill": fill, "direct": direct, "missed": ratio > 1}
    if full is not None and off_grid:
        grid = tables.Grid(tuple(task.slews), tuple(task.loads))
        record["full_grid_off_grid"] = {}
        for name, values, position in ((groups.delay_table(task.output_edge), full[0], 2),
                                       (groups.transition_table(task.output_edge), full[1], 3)):
            ratio, where, table, direct = tables.worst_unseen(grid, values, [(point[0], point[1], point[position])
                                                                             for point in off_grid])
            record["full_grid_off_grid"][name] = {"ratio": ratio, "slew": where[0], "load": where[1],
                                                  "table_value": table, "direct": direct}
    return record


def sweep_arcs(pool, tasks, progress, full_grid=False, grouping=None):
    """Every arc task through its cross, a fill or a shared full grid, and unseen points.

    The side states of one pin and output are merged on their first loads and middle rows as soon as
    the last probe of the pin is in. Each group's tables then come from the state with the greatest
    delay there: filled from its cross where the fill holds at its check points, else from its full
    grid, split into one job a slew row. Every state runs its own unseen points against the group's
    tables. Returns the results in the order of `tasks` and {group_key: [[side] per group]}.

    `grouping`, read from the committed file, gives the groups of every combinational pin instead,
    and a group whose states no longer agree at this corner stops the run.
    """
    done = queue.SimpleQueue()
    outstanding = 0
    remaining = {}

    def submit(kind, key, function, argument):
        nonlocal outstanding
        outstanding += 1
        progress.expect(1, 0)
        pool.apply_async(function, (argument,), callback=lambda result: done.put((kind, key, result)),
                         error_callback=lambda error: done.put(("crash", key, error)))

    def settle(index, left):
        """Expect `left` more points from one task, correcting the estimate."""
        progress.unexpect(0, remaining[index] - left)
        remaining[index] = left

    by_pin = {}
    for index, task in enumerate(tasks):
        by_pin.setdefault(group_key(task), []).append(index)
    probes, checks, rows, unseen, off_grid, merged, tables_of = {}, {}, {}, {}, {}, {}, {}
    waiting = {pin: len(indices) for pin, indices in by_pin.items()}
    rows_waiting = {}
    for index, task in enumerate(tasks):
        # Until its pin is merged a task is expected to run its whole grid, its checks and its unseen points.
        remaining[index] = _grid_size(task) + len(task.unseen) + (0 if full_grid else len(task.fill_points))
        progress.expect(0, remaining[index])
        submit("probe", index, _probe_job, task)
    shares = {}  # task index of a representative: [task indices that share its tables]

    def give_tables(index, found):
        tables_of[index] = found
        for other in shares[index]:
            submit("unseen", other, _unseen_job, (tasks[other], *found))

    def fail_shares(index):
        for other in shares[index]:
            settle(other, 0)

    def run_rows(index, check=None):
        task = tasks[index]
        starts = cellrun.row_starts(probes[index], check)
        rows_waiting[index] = len(starts)
        off = sum(point.cell is None for point in task.fill_points) if check is not None else 0
        settle(index, sum(len(task.loads) - len(known) for known in starts.values()) + off + len(task.unseen))
        if not starts:
            rows_waiting[index] = 1
            handle("row", (index, None), None)
        for slew_index, known in starts.items():
            submit("row", (index, slew_index), _row_job, (task, slew_index, known))

    def handle(kind, key, result):
        if kind == "probe":
            probes[key] = result
            pin = group_key(tasks[key])
            waiting[pin] -= 1
            if waiting[pin]:
                return
            indices = by_pin[pin]
            if any(probes[index].error for index in indices):
                for index in indices:
                    settle(index, 0)
                return
            by_side = {}
            for index in indices:
                by_side.setdefault(tasks[index].side, []).append(index)
            states = {side: _probe_state([probes[index] for index in found]) for side, found in by_side.items()}
            first = tasks[indices[0]]
            if first.kind == COMBINATIONAL and grouping is not None:
                where = f"{first.cell} {first.pin}->{first.output}"
                if (first.cell, first.output, first.pin) not in grouping:
                    raise GroupingError(f"the grouping file has no groups of {where}; run isochron groups again")
                chosen = grouping[(first.cell, first.output, first.pin)]
                check_pin(chosen, states.values(), where)
                check_agreement(chosen, states.values(), first.corner.name, where)
                found_groups = [groups.Group(states[sides[0]].sense, (), [states[side] for side in sides])
                                for sides in chosen]
            elif first.kind == COMBINATIONAL:
                found_groups = groups.merge_senses(list(states.values()))
            else:
                # Each side state of a three-state arc gives its own output edge, so none merge.
                found_groups = [groups.Group(state.sense, (), [state]) for state in states.values()]
            merged[pin] = [[state.side for state in group.states] for group in found_groups]
            for group in found_groups:
                chosen = groups.representative(group).side
                for index in by_side[chosen]:
                    shares[index] = [other for state in group.states for other in by_side[state.side]
                                     if tasks[other].input_edge == tasks[index].input_edge]
            for index in indices:
                if index not in shares:
                    settle(index, len(tasks[index].unseen))
                elif full_grid or not tasks[index].fill_points:
                    run_rows(index)
                else:
                    submit("check", index, _check_job, (tasks[index], probes[index]))
        elif kind == "check":
            checks[key] = result
            if result.error:
                settle(key, 0)
                fail_shares(key)
            elif result.filled:
                settle(key, len(tasks[key].unseen))
                give_tables(key, probes[key].fill())
            else:
                run_rows(key, result)
        elif kind == "row":
            index, slew_index = key
            if result is not None:
                rows.setdefault(index, {})[slew_index] = result
            rows_waiting[index] -= 1
            if rows_waiting[index]:
                return
            mine = rows.get(index, {})
            if any(row.error for row in mine.values()):
                settle(index, 0)
                fail_shares(index)
                return
            found = cellrun.full_tables(probes[index], {number: row.points for number, row in mine.items()})
            give_tables(index, found)
            # After a fall-back the fill's off-grid check points are run against the full grid too.
            if index in checks:
                points = [(point.slew, point.load) for point in tasks[index].fill_points if point.cell is None]
                submit("off-grid", index, _points_job, (tasks[index], points, *found))
        elif kind == "off-grid":
            off_grid[key] = result
        else:
            unseen[key] = result

    # Follow-up tasks are submitted before a task counts as done, so the count only reaches the total at the end.
    while outstanding:
        kind, key, result = done.get()
        outstanding -= 1
        if kind == "crash":
            raise result
        index = key[0] if kind == "row" else key
        if kind == "probe":
            points = _probe_size(tasks[index]) if result.error is None else 0
        elif kind in ("row", "check"):
            points = result.ran
        else:
            points = len(result.unseen)
        remaining[index] -= points
        handle(kind, key, result)
        progress.finished(points, result.runs, result.hits)

    results = []
    for index, task in enumerate(tasks):
        probe = probes[index]
        owner = next((chosen for chosen, covered in shares.items() if index in covered), None)
        own = [*rows.get(index, {}).values(), *(part for part in (checks.get(index), off_grid.get(index)) if part)]
        if probe.error or owner is None:
            results.append(_spent(cellrun.combine(task, probe, own, None), [probe, *own]))
            continue
        failed = [part.error for part in (checks.get(owner), *rows.get(owner, {}).values()) if part and part.error]
        if failed or owner not in tables_of:
            result = _spent(cellrun.combine(task, probe, own, None), [probe, *own])
            if owner != index:
                result.error = result.error or f"{task.label} shares the grid of {tasks[owner].label}: {failed[0]}"
            results.append(result)
            continue
        result = _spent(cellrun.combine(task, probe, own, unseen[index], *tables_of[owner]),
                        [probe, *own, unseen[index]])
        if index in shares:
            check = checks.get(index)
            result.points = _probe_size(task) + sum(part.ran for part in rows.get(index, {}).values()) \
                + (check.ran if check else 0) + (len(off_grid[index].unseen) if index in off_grid else 0)
            result.full_points = _grid_size(task)
            if check is not None:
                result.fill = fill_record(task, check, None if check.filled else tables_of[index],
                                          off_grid[index].unseen if index in off_grid else None)
        else:
            result.points = result.full_points = _probe_size(task)
        if index in off_grid and off_grid[index].error:
            result.error = result.error or off_grid[index].error
        results.append(result)
    return results, merged


def _driver_edges(pool, corner, targets):
    """{direction: {slew: Edge}} of the driver stage, with the jobs and their runs, hits and seconds."""
    wanted = [(corner, direction, target) for direction in EDGES for target in targets]
    found = pool.map(_driver_job, wanted, chunksize=1)
    edges = {direction: {} for direction in EDGES}
    runs = hits = 0
    seconds = spice = 0.0
    for (_, direction, target), (edge, edge_hits, edge_runs, edge_seconds, spent) in zip(wanted, found):
        edges[direction][target] = edge
        runs += edge_runs
        hits += edge_hits
        seconds += edge_seconds
        spice += spent
    return edges, wanted, runs, hits, seconds, spice


def probe_states(corner_name, cells, jobs=None, corners_file="corners.toml", build="build", kit_root=None,
                 use_cache=True):
    """{(cell, output, pin): [State]} of every combinational pin at one corner, from its probe points
    alone, which the characterisation runs too and so finds in the cache."""
    kit = kit_module.find_kit(kit_root)
    corner = load_corner(corners_file, kit, corner_name)
    header = read_header(kit.typ_liberty)
    grids = {name: cell_grid(name) for name in cells}
    unseen = {name: tables.unseen_slews(found, corner.name) for name, found in grids.items()}
    for name in cells:
        refuse_unbuilt(kit, name)
    context = multiprocessing.get_context("spawn")
    counter = context.Value("i", 0)
    with context.Pool(jobs or os.cpu_count(), _start_worker, (counter, str(kit.root), build, header, use_cache)) as pool:
        targets = sorted({*(slew for name, found in grids.items() for slew in all_slews(name, found)),
                          *(slew for found in unseen.values() for slew in found)})
        edges = _driver_edges(pool, corner, targets)[0]
        tasks = [task for name in cells for task in _tasks(kit, corner, name, header, grids[name], edges, unseen[name])
                 if task.kind == COMBINATIONAL]
        probes = pool.map(_probe_job, tasks, chunksize=1)
    failed = [probe for probe in probes if probe.error]
    if failed:
        raise GroupingError(f"{corner.name}: probe of {failed[0].task.label} failed: {failed[0].error}")
    found = {}
    for task, probe in zip(tasks, probes):
        found.setdefault((task.cell, task.output, task.pin), {}).setdefault(task.side, []).append(probe)
    return {key: [_probe_state(parts) for parts in by_side.values()] for key, by_side in found.items()}


def _spent(result, parts):
    """The combined result of one side state and input edge, with its parts' ngspice seconds summed."""
    result.spice_seconds = sum(part.spice_seconds for part in parts)
    return result


@dataclass
class PinTask:
    corner: object
    cell: str
    ports: list
    inputs: list
    outputs: list
    pin: str
    sides: list
    condition: object
    edges: dict
    header: object


@_counted
def _sweep_job(job):
    corner, condition, direction, edges, header = job
    bench, kit = _worker["bench"], _worker["kit"]
    clock = time.perf_counter()
    try:
        found = capacitance.sweep(bench, kit, corner, header, edges, condition, direction)
    except CapacitanceError as error:
        return {"error": str(error)}
    capacitors, delays, slews, runs, hits = found
    return {"capacitors": capacitors, "delays": delays, "slews": slews, "runs": runs, "hits": hits,
            "seconds": time.perf_counter() - clock}


@_counted
def _pin_job(task):
    bench, kit = _worker["bench"], _worker["kit"]
    clock = time.perf_counter()
    try:
        found, runs, hits = capacitance.pin_runs(bench, kit, task.corner, task.header, task.edges, task.condition,
                                                 task.cell, task.ports, task.pin, task.inputs, task.outputs, task.sides)
    except CapacitanceError as error:
        return {"error": str(error), "runs": 0, "hits": 0, "seconds": time.perf_counter() - clock}
    return {"found": found, "runs": runs, "hits": hits, "seconds": time.perf_counter() - clock}


@_counted
def _bench_job(job):
    corner, condition, direction, value, edges, header = job
    bench, kit = _worker["bench"], _worker["kit"]
    before, clock = bench.runs, time.perf_counter()
    try:
        found, hit = capacitance.capacitor_run(bench, kit, corner, header, edges, condition, direction, value)
    except CapacitanceError as error:
        return {"error": str(error), "runs": bench.runs - before, "seconds": time.perf_counter() - clock}
    return {"delay": found["delay"], "runs": bench.runs - before, "hits": int(hit),
            "seconds": time.perf_counter() - clock}


@dataclass
class OutputTask:
    corner: object
    cell: str
    ports: list
    inputs: list
    output: str
    states: list
    condition: object
    edges: dict


@_counted
def _output_job(task):
    bench, kit = _worker["bench"], _worker["kit"]
    clock, before = time.perf_counter(), bench.runs
    try:
        found, hits = threestate.output_runs(bench, kit, task.corner, task.edges, task.condition, task.cell,
                                             task.ports, task.output, task.inputs, task.states)
    except (ThreeStateError, kit_module.KitError) as error:
        return {"error": str(error), "runs": bench.runs - before, "hits": 0, "seconds": time.perf_counter() - clock}
    return {"found": found, "runs": bench.runs - before, "hits": hits, "seconds": time.perf_counter() - clock}


@dataclass
class DisableTask:
    corner: object
    cell: str
    ports: list
    inputs: list
    pin: str
    output: str
    side: tuple
    level: int
    input_edge: str
    slews: tuple
    edges: dict
    header: object


@_counted
def _disable_job(task):
    bench, kit = _worker["bench"], _worker["kit"]
    clock, before = time.perf_counter(), bench.runs
    try:
        device = threestate.enabled_device(kit, task.cell, task.ports, task.output, task.pin, task.level)
        found = threestate.disable_check(bench, kit, task.corner, task.header, task.edges, task.cell, task.ports,
                                         task.inputs, task.pin, task.output, task.side, task.level, device,
                                         task.slews, task.input_edge)
    except (ThreeStateError, kit_module.KitError) as error:
        return {"error": str(error), "runs": bench.runs - before, "hits": 0, "seconds": time.perf_counter() - clock}
    return found | {"device": device.instance, "runs": bench.runs - before, "seconds": time.perf_counter() - clock}


def output_tasks(kit, corner, name, conditions, edges):
    """One task a three-state output and driver condition, over every state that turns its driver off."""
    pins = kit_module.cell_logic(kit, name)
    ports = kit_module.subckt_ports(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    found = []
    for output, info in pins.items():
        if info["direction"] != "output" or not info["three_state"]:
            continue
        states = logic.disabled_states(inputs, logic.Function.parse(info["three_state"]))
        found += [OutputTask(corner, name, ports, inputs, output, states, condition, edges) for condition in conditions]
    return found


def disable_tasks(kit, corner, name, header, grid, edges):
    pins = kit_module.cell_logic(kit, name)
    ports = kit_module.subckt_ports(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    found = []
    for output, info in pins.items():
        if info["direction"] != "output" or not info["three_state"]:
            continue
        for arc in output_arcs(inputs, output, info):
            if arc.kind == DISABLE:
                found.append(DisableTask(corner, name, ports, inputs, arc.pin, output, arc.side, arc.level,
                                         arc.input_edges[0], grid.slews, edges, header))
    return found


def output_report(name, tasks, results, chosen):
    """{output: written rise and fall, and every value by condition and state} of one cell's three-state outputs."""
    report = {}
    for task, result in zip(tasks, results):
        if task.cell != name:
            continue
        entry = report.setdefault(task.output, {"values": []})
        for (state, direction), value in result["found"].items():
            entry["values"].append({"condition": task.condition.label, "state": " ".join(f"{pin}={level}"
                                                                                        for pin, level in state),
                                    "edge": direction, "value": value, "chosen": task.condition == chosen})
    for output, entry in report.items():
        for direction in EDGES:
            every = [row["value"] for row in entry["values"] if row["edge"] == direction]
            mine = [row["value"] for row in entry["values"] if row["edge"] == direction and row["chosen"]]
            if not mine:
                raise ThreeStateError(f"{name} {output}: no {direction} capacitance behind {chosen.label}")
            entry[direction] = float(np.mean(mine))
            entry[f"{direction}_spread"] = [min(every), max(every)]
    return report


def disable_rows(name, tasks, results, model):
    """The written disable tables at the largest load against the second bench, every slew and edge."""
    rows = []
    for task, result in zip(tasks, results):
        if task.cell != name:
            continue
        edge = "fall" if task.level else "rise"
        pin_model = next(pin for pin in model.pins if pin.name == task.output)
        timing = next((timing for timing in pin_model.timings
                       if timing.timing_type == DISABLE and timing.related_pin == task.pin), None)
        if timing is None or groups.delay_table(edge) not in timing.tables:
            raise ThreeStateError(f"{name} {task.pin}->{task.output}: no written {DISABLE} {edge} table to check")
        column = [row[-1] for row in timing.tables[groups.delay_table(edge)]]
        found = threestate.check_rows(name, task.pin, task.output, edge, list(task.slews), model.loads[-1], column,
                                      result["delays"])
        for row in found:
            row.update(device=result["device"], gate_level=result["gate_level"], on_level=result["on_level"])
        rows += found
    return rows


@dataclass
class CellOutcome:
    name: str
    model: object = None
    error: str = None
    checks: list = field(default_factory=list)
    runs: int = 0
    hits: int = 0
    seconds: float = 0.0
    spice_seconds: float = 0.0
    pins: dict = None
    bench: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)
    disable_check: list = field(default_factory=list)
    pull_check: list = field(default_factory=list)
    fill: list = field(default_factory=list)
    fixed: list = field(default_factory=list)
    table_points: int = 0
    full_points: int = 0


class NotBuilt(RuntimeError):
    pass


def refuse_unbuilt(kit, name):
    """Cells whose arc kinds are not built yet are refused before any run. This release builds
    combinational and three-state cells."""
    pins = kit_module.cell_logic(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    for output, info in pins.items():
        if info["direction"] != "output":
            continue
        if not info["function"]:
            raise NotBuilt(f"{name}: output {output} has no function; this release characterises combinational "
                           "and three-state cells only")
        try:
            state = logic.Function.parse(info["function"]).pins - set(inputs)
        except logic.FunctionError as error:
            raise NotBuilt(f"{name}: {error}") from None
        if state:
            raise NotBuilt(f"{name} is sequential: output {output} follows its internal state "
                           f"{', '.join(sorted(state))}, and this release characterises combinational and "
                           "three-state cells only")
        try:
            output_arcs(inputs, output, info)
        except logic.FunctionError as error:
            raise NotBuilt(f"{name}: {error}") from None


def output_arcs(inputs, output, info):
    """Data arcs of one output, then its enable and disable arcs if it is three-state."""
    condition = logic.Function.parse(info["three_state"]) if info["three_state"] else None
    return logic.output_arcs(inputs, output, logic.Function.parse(info["function"]), condition)


def pin_sides(kit, name):
    """{input pin: [side states]} over every output that the pin sensitises or enables."""
    pins = kit_module.cell_logic(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    sides = {pin: [] for pin in inputs}
    for output, info in pins.items():
        if info["direction"] != "output":
            continue
        for arc in output_arcs(inputs, output, info):
            if arc.side not in sides[arc.pin]:
                sides[arc.pin].append(arc.side)
    return sides


def enabled_devices(kit, name):
    """{(output, pin, level): Device} for every disable arc of the cell."""
    pins = kit_module.cell_logic(kit, name)
    ports = kit_module.subckt_ports(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    found = {}
    for output, info in pins.items():
        if info["direction"] != "output" or not info["three_state"]:
            continue
        for arc in output_arcs(inputs, output, info):
            if arc.kind == DISABLE and (output, arc.pin, arc.level) not in found:
                found[(output, arc.pin, arc.level)] = threestate.enabled_device(kit, name, ports, output, arc.pin,
                                                                                arc.level)
    return found


def pin_fits(sweeps, found, definition, cell, pin, sides):
    """{edge: [capacitance per side state]} of one pin by one definition."""
    if not sides:
        raise CapacitanceError(f"{cell} {pin}: no side state sensitises the pin, so there is no state to measure it in")
    values = {}
    for direction in EDGES:
        capacitors, delays, slews = sweeps[(definition.condition, direction)]
        values[direction] = []
        for side in sides:
            run = found[(side, direction)]
            state = " ".join(f"{other}={level}" for other, level in side) or "no side pins"
            label = f"{cell} {pin} ({direction}) [{state}], {definition.label}"
            values[direction].append(capacitance.fit(capacitors, delays, slews, run["delay"], run["slew"],
                                                     definition.fit, label))
    return values


def pin_states(results, output):
    """{(pin, kind, pull): [State]} of one output from the arc sweeps, each state with its output edges.

    A disable state's transition table holds the enabled device current's fall time, because the
    output floats after it and OpenSTA warns on a disable group without transition tables.
    """
    found = {}
    for result in results:
        task = result.task
        if task.output != output:
            continue
        states = found.setdefault((task.pin, task.kind, task.pull), {})
        state = states.setdefault(task.side, groups.State(task.side, task.sense, {}, {}))
        edge = task.output_edge
        state.tables[groups.delay_table(edge)] = result.delay
        state.tables[groups.transition_table(edge)] = result.slew
        state.unseen[edge] = list(result.unseen)
    return {key: list(states.values()) for key, states in found.items()}


def pull_checks(name, results):
    """Disable tables with the doubled pull against those of the stated pull, one row a table."""
    main, doubled = {}, {}
    for result in results:
        task = result.task
        if task.kind != DISABLE:
            continue
        target = main if task.pull == pull.DISABLE_PULL else doubled
        target[(task.output, task.pin, task.side)] = result
    if set(main) != set(doubled):
        raise ThreeStateError(f"{name}: the disable arcs were not all run with both pulls")
    rows = []
    for key, first in main.items():
        task = first.task
        for table, quantity in ((groups.delay_table(task.output_edge), "delay"),
                                (groups.transition_table(task.output_edge), "slew")):
            ratio, row, column, value, other = threestate.pull_change(getattr(first, quantity),
                                                                      getattr(doubled[key], quantity))
            rows.append({"table": f"{name}/{task.pin}->{task.output}/{DISABLE}/{table}",
                         "state": " ".join(f"{pin}={level}" for pin, level in task.side), "ratio": ratio,
                         "slew": task.slews[row], "load": task.loads[column], "value": value, "doubled": other,
                         "change_pct": 100 * (other - value) / value if value else None,
                         "pull": pull.DISABLE_PULL, "doubled_pull": doubled[key].task.pull})
    return rows


def group_label(cell, pin, output, kind, written):
    part = {"single": "", "when": f"/when {written.when}", "default": "/default",
            "three_state": f"/{kind}"}[written.kind]
    return f"{cell}/{pin}->{output}{part}"


def cell_groups(results, merged, name):
    """[(pin, output, kind, Written, {(side, edge): ArcResult})] of one cell, in the order that they are
    written. The doubled pull only checks the disable tables (pull_checks), so it writes no group."""
    found = []
    mine = [result for result in results if result.task.cell == name]
    for output in (mine[0].task.outputs if mine else ()):
        of_output = [result for result in mine if result.task.output == output]
        for (pin, kind, ohms), states in pin_states(of_output, output).items():
            if kind == DISABLE and ohms != pull.DISABLE_PULL:
                continue
            if kind == COMBINATIONAL:
                written = groups.timing_groups(states, (merged or {}).get((name, output, pin, kind, ohms)))
            else:
                written = [groups.three_state_group(states, kind)]
            runs = {(result.task.side, result.task.output_edge): result for result in of_output
                    if result.task.pin == pin and result.task.kind == kind and result.task.pull == ohms}
            found += [(pin, output, kind, group, runs) for group in written]
    return found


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


def curvature_phase(pool, results, merged, edges, corner, cells):
    """Every written table's curvature point, run on every state that the table covers.

    Returns {cell: {"rows": {label: [check row]}, "fixed": [row], "runs", "hits", "seconds",
    "spice_seconds", "error"}} and the runs, hits and seconds of the driver edges at the new slews.
    A cell whose sweep already failed is skipped.
    """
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

    # driver edges at the new slews
    targets = sorted({slew for _, points in wanted.values() for slew, _ in points} - set(edges["rise"]))
    driver = {"runs": 0, "hits": 0, "seconds": 0.0, "spice_seconds": 0.0}
    if targets:
        found_edges, _, driver["runs"], driver["hits"], driver["seconds"], driver["spice_seconds"] = \
            _driver_edges(pool, corner, targets)
        for direction in EDGES:
            edges[direction].update(found_edges[direction])
    jobs = [(replace(result.task, edges=edges[result.task.input_edge]), points, result.delay, result.slew)
            for result, points in wanted.values()]
    done = pool.map(_points_job, jobs, chunksize=1)
    direct = {}
    outcome = {name: {"rows": {}, "fixed": [], "runs": 0, "hits": 0, "seconds": 0.0, "spice_seconds": 0.0,
                      "error": None} for name in plans}
    for (result, _), found in zip(wanted.values(), done):
        entry = outcome[result.task.cell]
        entry["runs"] += found.runs
        entry["hits"] += found.hits
        entry["seconds"] += found.seconds
        entry["spice_seconds"] += found.spice_seconds
        if found.error:
            entry["error"] = entry["error"] or f"curvature point: {found.error}"
        direct[id(result)] = {(slew, load): (delay, slew_value) for slew, load, delay, slew_value in found.unseen}

    for name, plan in plans.items():
        if outcome[name]["error"]:
            continue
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
            outcome[name]["rows"][label] = rows
            for edge, found in points.items():
                for slew, load in found:
                    if (slew, load) not in FIXED_POINTS.get((name, corner.name, task.kind), ()):
                        continue
                    for table_name, position in ((groups.delay_table(edge), 0), (groups.transition_table(edge), 1)):
                        value = tables.bilinear(grid.slews, grid.loads, group.tables[table_name], slew, load)
                        measured = max(direct[id(runs[(view.side, edge)])][(slew, load)][position]
                                       for view in views if (view.side, edge) in runs)
                        outcome[name]["fixed"].append({"table": f"{label}/{table_name}", "slew": slew, "load": load,
                                                       "table_value": value, "direct": measured,
                                                       "ratio": abs(value - measured) / tables.allowed_error(measured)})
    return outcome, driver


def _cell_model(kit, name, results, grid, pin_values, merged=None, output_values=None, curvature=None,
                leave_out=None):
    """Timing groups, pin capacitance and the unseen-point check of every written table of one cell."""
    pins = kit_module.cell_logic(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    outputs = [pin for pin, info in pins.items() if info["direction"] == "output"]
    checks, written_groups = [], []
    timings = {output: [] for output in outputs}
    functions = {output: logic.Function.parse(pins[output]["function"]) for output in outputs}
    for pin, output, kind, written, runs in cell_groups(results, merged, name):
        task = next(iter(runs.values())).task
        own = tables.Grid(tuple(task.slews), tuple(task.loads))
        where = f"{name} {pin}->{output}"
        if written.when:
            groups.check_when(functions[output], inputs, pin, written.when, written.sense, where)
        label = group_label(name, pin, output, kind, written)
        rows = groups.unseen_checks(label, own, written, where)
        rows += [row for row in (curvature or {}).get(label, [])]
        # The when groups cover every sensitising state, so a default group that misses is left out
        # on its own and the cell is still written. One that missed at another corner is left out
        # here too, so every corner's library holds the same groups.
        elsewhere = (leave_out or {}).get((name, pin, output, written.kind))
        left_out = written.kind == "default" and (any(row["ratio"] > 1 for row in rows) or bool(elsewhere))
        for row in rows:
            row["left_out"] = left_out
        checks += rows
        if not left_out:
            refined = own != grid
            timings[output].append(writer.Timing(pin, written.sense, written.when, written.tables,
                                                 written.timing_type, own.slews if refined else None,
                                                 own.loads if refined else None))
        written_groups.append({"pin": pin, "output": output, "kind": written.kind, "sense": written.sense,
                               "when": written.when, "states": [state.label for state in written.states],
                               "class": written.arc_class, "timing_type": written.timing_type,
                               "written": not left_out, "left_out_by": elsewhere if left_out else None})

    model_pins = []
    for pin, info in pins.items():
        entry = writer.Pin(pin, info["direction"], info["function"], info["three_state"])
        if info["direction"] == "input":
            set_capacitance(entry, pin_values[pin])
            entry.max_transition = grid.slews[-1]
        else:
            # For a three-state output this is the last index value less the declared capacitance.
            entry.max_capacitance = grid.loads[-1]
            entry.timings = timings[pin]
            if info["three_state"]:
                # One point a range, equal to what the index adds, because STA adds the range's
                # greatest or least value to the net and the index holds only one.
                values = output_values[pin]
                set_capacitance(entry, {"rise": [values["rise"]], "fall": [values["fall"]]})
                entry.index_offset = {"rise": values["rise"], "fall": values["fall"]}
        model_pins.append(entry)
    model = writer.CellModel(name, kit_module.cell_area(kit, name), model_pins, grid.slews, grid.loads)
    return model, checks, written_groups


def set_capacitance(entry, values):
    """The written value is the mean over side states, and the range spans the side states."""
    rise, fall = values["rise"], values["fall"]
    entry.rise_capacitance, entry.fall_capacitance = float(np.mean(rise)), float(np.mean(fall))
    entry.rise_range, entry.fall_range = (min(rise), max(rise)), (min(fall), max(fall))


def with_definition(model, values):
    """A copy of a cell model whose input pins carry other capacitance values."""
    pins = []
    for entry in model.pins:
        entry = replace(entry)
        if entry.name in values:
            set_capacitance(entry, values[entry.name])
        pins.append(entry)
    return replace(model, pins=pins)


def _tasks(kit, corner, name, header, grid, edges, unseen):
    pins = kit_module.cell_logic(kit, name)
    ports = kit_module.subckt_ports(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    outputs = [pin for pin, info in pins.items() if info["direction"] == "output"]
    jobs = []
    # Every side state and edge of a pin shares its unseen points, so a default group is checked
    # against the greatest of its states at each point.
    points = {pin: list(zip(unseen, tables.unseen_loads(grid, f"{corner.name} {name} {pin}"))) for pin in inputs}
    three_state = tuple(output for output in outputs if pins[output]["three_state"])
    devices = enabled_devices(kit, name)
    currents = tuple(dict.fromkeys(device.current for device in devices.values()))
    for output in outputs:
        for arc in output_arcs(inputs, output, pins[output]):
            own = kind_grid(name, arc.kind, grid)
            for input_edge in arc.input_edges:
                task = ArcTask(corner, name, ports, inputs, outputs, arc.pin, output, arc.side, arc.sense,
                               input_edge, own.slews, own.loads, edges[input_edge], points[arc.pin],
                               (own.middle[0], 0), header, arc.kind, arc.level, three_state, currents=currents)
                # A refined grid runs in full, because its fill check would need an unseen slew in its
                # own last interval.
                if own != grid:
                    jobs.append(task)
                    continue
                if arc.kind != DISABLE:
                    jobs.append(replace(task, fill_points=tuple(tables.fill_check_points(grid, unseen, task.label))))
                    continue
                # A disable runs again with the pull doubled, which must move no point by more than 1 %.
                device = devices[(output, arc.pin, arc.level)].current
                for ohms, checked in ((pull.DISABLE_PULL, task.unseen), (2 * pull.DISABLE_PULL, [])):
                    found = replace(task, device=device, pull=ohms, unseen=checked)
                    jobs.append(replace(found, fill_points=tuple(tables.fill_check_points(grid, unseen, found.label))))
    return jobs


def every_corner(pending):
    """({(cell, pin, output, kind): row key} of groups and {cell: row key} of cells that a row of the
    pending list names as left out at some corner."""
    groups_out, cells_out = {}, {}
    for key, _ in pending_rows(pending)[0]:
        if key.startswith("isochron:arc:"):
            parts = key[len("isochron:arc:"):].split("/")
            if len(parts) == 4 and "->" in parts[2]:
                pin, output = parts[2].split("->")
                groups_out[(parts[0], pin, output, parts[3])] = key
        elif key.startswith("sg13g2:liberty:") and key.endswith("/present"):
            cells_out[key[len("sg13g2:liberty:"):].split("/")[0]] = key
    return groups_out, cells_out


def _first_miss(outcome):
    """The message of the worst miss among the unseen points, the doubled pull and the disable check."""
    missed = [check for check in outcome.checks if check["ratio"] > 1 and not check["left_out"]]
    if missed:
        worst = max(missed, key=lambda check: check["ratio"])
        return (f"unseen-point check: {worst['table']} is {worst['error_pct']:+.2f} % off ngspice "
                f"at slew {worst['slew'] * 1e9:.4g} ns, load {worst['load'] * 1e12:.4g} pF")
    moved = [row for row in outcome.pull_check if row["ratio"] > 1]
    if moved:
        worst = max(moved, key=lambda row: row["ratio"])
        return (f"pull check: {worst['table']} [{worst['state']}] moves from {worst['value'] * 1e12:.4g} ps to "
                f"{worst['doubled'] * 1e12:.4g} ps when the pull doubles to {worst['doubled_pull']:g} ohm, "
                f"at slew {worst['slew'] * 1e9:.4g} ns, load {worst['load'] * 1e12:.4g} pF (bound 1 % or 0.5 ps)")
    off = [row for row in outcome.disable_check if row["ratio"] > 1]
    if off:
        worst = max(off, key=lambda row: row["ratio"])
        return (f"disable check: {worst['cell']} {worst['pin']}->{worst['output']} {worst['edge']} table "
                f"{worst['table'] * 1e12:.4g} ps against {worst['check'] * 1e12:.4g} ps from the DC sweep and gate "
                f"transient at slew {worst['slew'] * 1e9:.4g} ns, load {worst['load'] * 1e12:.4g} pF")
    return None


def _definition_slug(definition):
    return f"{definition.condition.driver}_{definition.condition.slew * 1e12:.4g}ps_{definition.fit}"


def characterise(corner_name, cells, out, jobs=None, corners_file="corners.toml", build="build",
                 kit_root=None, grid=None, use_cache=True, report=None, library_name=None, candidates=None,
                 full_grid=False, wire_load=None, grouping=None, pending=None):
    """Characterise cells at one corner and write their Liberty. Returns the report as a dict.
    grouping names the committed file of isochron groups, which every combinational pin follows.
    pending names the list whose rows of groups or cells left out at one corner leave them out here too.
    wire_load names a model file of isochron wires, whose group the library then carries."""
    started = time.time()
    kit = kit_module.find_kit(kit_root)
    corner = load_corner(corners_file, kit, corner_name)
    header = read_header(kit.typ_liberty)
    # The wire-load group is read before any run, so a bad model file costs nothing.
    group = wireload.corner_group(wire_load, corner_layers(kit, corner)) if wire_load else None
    chosen_groups = read_grouping(grouping) if grouping else None
    leave_out, cells_out = every_corner(pending) if pending else ({}, {})
    skipped = {name: cells_out[name] for name in cells if name in cells_out}
    cells = [name for name in cells if name not in skipped]
    grids = {name: cell_grid(name, grid) for name in cells}
    # A cell's unseen slews follow its own slew index, so cells on the standard index share them.
    unseen = {name: tables.unseen_slews(found, corner.name) for name, found in grids.items()}
    for name in cells:
        kit_module.subckt_ports(kit, name)
        refuse_unbuilt(kit, name)
    jobs = jobs or os.cpu_count()
    chosen = CHOSEN
    # A definition study tries more driver slews and writes one library a candidate definition.
    slews = capacitance.STUDY_SLEWS if candidates else run_slews()
    conditions, definitions = capacitance.conditions(slews), capacitance.definitions(slews)

    context = multiprocessing.get_context("spawn")
    counter = context.Value("i", 0)
    try:
        summary = _characterise_in_pool(context, counter, jobs, kit, build, header, use_cache, corner, cells, grids,
                                        unseen, slews, conditions, definitions, chosen, full_grid, chosen_groups,
                                        group, library_name, candidates, out, report, started, grouping, wire_load,
                                        leave_out, skipped)
    except Interrupted as error:
        raise Interrupted(error.number, f"{corner.name}: stopped by {signal.Signals(error.number).name}; no library "
                          "was written, and the cache keeps every run that finished, so the next run goes on from "
                          "there") from None
    return summary


def _characterise_in_pool(context, counter, jobs, kit, build, header, use_cache, corner, cells, grids, unseen, slews,
                          conditions, definitions, chosen, full_grid, chosen_groups, group, library_name, candidates,
                          out, report, started, grouping, wire_load, leave_out, skipped):
    with context.Pool(jobs, _start_worker, (counter, str(kit.root), build, header, use_cache)) as pool:
        targets = sorted({*(slew for name, found in grids.items() for slew in all_slews(name, found)),
                          *(slew for found in unseen.values() for slew in found), *slews})
        edges, wanted, driver_runs, driver_hits, driver_seconds, driver_spice = _driver_edges(pool, corner, targets)
        driver_edges = {direction: {slew: edges[direction][slew] for slew in slews} for direction in EDGES}

        # capacitor sweeps, shared by every pin
        sweep_jobs = [(corner, condition, direction, driver_edges, header)
                      for condition in conditions for direction in EDGES]
        sweep_results = pool.map(_sweep_job, sweep_jobs, chunksize=1)
        sweeps, sweep_error = {}, None
        sweep_runs = sweep_hits = 0
        for (_, condition, direction, _, _), result in zip(sweep_jobs, sweep_results):
            if "error" in result:
                sweep_error = sweep_error or result["error"]
                continue
            sweeps[(condition, direction)] = (result["capacitors"], result["delays"], result["slews"])
            sweep_runs += result["runs"]
            sweep_hits += result["hits"]
            driver_seconds += result["seconds"]
            driver_spice += result["spice_seconds"]

        # real pins and arc sweeps
        sides = {name: pin_sides(kit, name) for name in cells}
        pin_tasks = []
        for name in cells:
            pins = kit_module.cell_logic(kit, name)
            inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
            outputs = [pin for pin, info in pins.items() if info["direction"] == "output"]
            for pin in inputs:
                for condition in conditions:
                    pin_tasks.append(PinTask(corner, name, kit_module.subckt_ports(kit, name), inputs, outputs, pin,
                                             sides[name][pin], condition, driver_edges, header))
        work = {name: _tasks(kit, corner, name, header, grids[name], edges, unseen[name]) for name in cells}
        flat = [task for name in cells for task in work[name]]
        progress = Progress(f"{corner.name} arcs")
        pin_pending = pool.map_async(_pin_job, pin_tasks, chunksize=1)
        out_tasks = [task for name in cells for task in output_tasks(kit, corner, name, conditions, driver_edges)]
        out_pending = pool.map_async(_output_job, out_tasks, chunksize=1)
        off_tasks = [task for name in cells for task in disable_tasks(kit, corner, name, header, grids[name], edges)]
        off_pending = pool.map_async(_disable_job, off_tasks, chunksize=1)
        results, merged = sweep_arcs(pool, flat, progress, full_grid, chosen_groups)
        curved, driver = curvature_phase(pool, results, merged, edges, corner, cells)
        driver_runs += driver["runs"]
        driver_hits += driver["hits"]
        driver_seconds += driver["seconds"]
        driver_spice += driver["spice_seconds"]
        pin_results = pin_pending.get()
        out_results = out_pending.get()
        off_results = off_pending.get()

        outcomes = []
        for name in cells:
            mine = [result for result in results if result.task.cell == name]
            pin_mine = [(task, result) for task, result in zip(pin_tasks, pin_results) if task.cell == name]
            side_jobs = [result for task, result in [*zip(out_tasks, out_results), *zip(off_tasks, off_results)]
                         if task.cell == name]
            outcome = CellOutcome(name, runs=sum(r.runs for r in mine) + sum(r["runs"] for _, r in pin_mine),
                                  hits=sum(r.hits for r in mine) + sum(r["hits"] for _, r in pin_mine),
                                  seconds=sum(r.seconds for r in mine) + sum(r["seconds"] for _, r in pin_mine),
                                  spice_seconds=sum(r.spice_seconds for r in mine)
                                  + sum(r["spice_seconds"] for _, r in pin_mine),
                                  fill=[result.fill | {"corner": corner.name} for result in mine if result.fill],
                                  table_points=sum(result.points for result in mine),
                                  full_points=sum(result.full_points for result in mine))
            for result in side_jobs:
                outcome.runs += result["runs"]
                outcome.hits += result["hits"]
                outcome.seconds += result["seconds"]
                outcome.spice_seconds += result["spice_seconds"]
            if name in curved:
                for key in ("runs", "hits", "seconds", "spice_seconds"):
                    setattr(outcome, key, getattr(outcome, key) + curved[name][key])
            errors = [result.error for result in mine if result.error]
            if name in curved and curved[name]["error"]:
                errors.append(curved[name]["error"])
            errors += [result["error"] for _, result in pin_mine if "error" in result]
            errors += [result["error"] for result in side_jobs if "error" in result]
            if sweep_error:
                errors.append(f"capacitor sweep: {sweep_error}")
            if not errors:
                try:
                    outcome.pins = _pin_report(name, pin_mine, sweeps, sides[name], mine, definitions)
                    outcome.outputs = output_report(name, out_tasks, out_results, chosen.condition)
                    outcome.pull_check = pull_checks(name, mine)
                except (CapacitanceError, ThreeStateError) as error:
                    errors.append(str(error))
            if errors:
                outcome.error = errors[0]
            else:
                chosen_values = {pin: values["definitions"][chosen.label]["values"] for pin, values in outcome.pins.items()}
                try:
                    outcome.model, outcome.checks, outcome.groups = _cell_model(kit, name, mine, grids[name], chosen_values,
                                                                                merged, outcome.outputs,
                                                                                curved[name]["rows"], leave_out)
                    outcome.fixed = curved[name]["fixed"]
                    outcome.disable_check = disable_rows(name, off_tasks, off_results, outcome.model)
                except (groups.GroupError, ThreeStateError) as error:
                    outcome.error = f"timing groups: {error}"
                    outcomes.append(outcome)
                    continue
                outcome.error = _first_miss(outcome)
            outcomes.append(outcome)

        comment = (f"Generated by isochron characterise --corner {corner.name}; {corner.mos} {corner.vdd:g} V "
                   f"{corner.temp:g} C" + (", temperature outside -40 to 125 C, extrapolated" if corner.extrapolated else ""))
        name = library_name or f"isochron_sg13g2_{corner.name}"
        kept = [outcome.model for outcome in outcomes if outcome.error is None]
        text = writer.library_text(name, header, corner, kept, comment, group)

        # second bench on the values as written
        written = capacitance.written_values(text)
        bench_jobs = [(corner, chosen.condition, direction, value, driver_edges, header)
                      for (cell, pin), edge_values in written.items() for direction, value in edge_values.items()]
        bench_results = pool.map(_bench_job, bench_jobs, chunksize=1)

    keys = [(cell, pin, direction) for (cell, pin), edge_values in written.items() for direction in edge_values]
    for outcome in outcomes:
        if outcome.error is not None:
            continue
        for (cell, pin, direction), job, result in zip(keys, bench_jobs, bench_results):
            if cell != outcome.name:
                continue
            outcome.runs += result["runs"]
            outcome.hits += result.get("hits", 0)
            outcome.seconds += result["seconds"]
            outcome.spice_seconds += result["spice_seconds"]
            if "error" in result:
                outcome.error = outcome.error or f"second bench: {result['error']}"
                continue
            real = outcome.pins[pin]["definitions"][chosen.label]["delays"][direction]
            outcome.bench.append(capacitance.bench_row(cell, pin, direction, job[3], result["delay"], real))
        missed = capacitance.bench_misses(outcome.bench)
        if missed and outcome.error is None:
            worst = capacitance.worst_row(missed)
            outcome.error = (f"second bench: {worst['pin']} {worst['edge']} written {worst['written'] * 1e15:.4g} fF gives "
                             f"{worst['capacitor_delay'] * 1e12:.2f} ps against {worst['pin_delay'] * 1e12:.2f} ps into "
                             f"the pin ({worst['error_pct']:+.2f} %)")

    kept_outcomes = [outcome for outcome in outcomes if outcome.error is None]
    text = writer.library_text(name, header, corner, [outcome.model for outcome in kept_outcomes], comment, group)
    writer.write_atomic(out, text)
    if candidates:
        for definition in definitions:
            models = [with_definition(outcome.model, {pin: values["definitions"][definition.label]["values"]
                                                      for pin, values in outcome.pins.items()})
                      for outcome in kept_outcomes]
            note = f"{comment}; pin capacitance by the {definition.label}, a candidate definition"
            writer.write_atomic(Path(candidates) / f"{_definition_slug(definition)}.lib",
                                writer.library_text(name, header, corner, models, note, group))

    summary = {
        "corner": corner.name, "mos": corner.mos, "vdd": corner.vdd, "temp": corner.temp,
        "extrapolated": corner.extrapolated, "jobs": jobs, "library": str(out),
        "command": f"isochron characterise --corner {corner.name} --cells {' '.join(cells)} -j {jobs} --out {out}"
                   + (" --full-grid" if full_grid else "") + (f" --wire-load {wire_load}" if wire_load else "")
                   + (f" --groups {grouping}" if grouping else ""),
        "full_grid": full_grid, "wire_load": group[0] if group else None, "left_out_everywhere": skipped,
        "commit": commit(),
        "driver": {"runs": driver_runs, "cache_hits": driver_hits, "edges": len(wanted),
                   "worker_seconds": round(driver_seconds, 2), "spice_seconds": round(driver_spice, 2),
                   "slews": {direction: {f"{target:.6e}": {"ck": edge.ck, "slew": edge.slew, "knots": len(edge.spline.knots)}
                                         for target, edge in edges[direction].items()} for direction in EDGES}},
        "capacitance": {"definition": chosen.label, "sweep_runs": sweep_runs, "sweep_cache_hits": sweep_hits,
                        "output_load": capacitance.OUTPUT_LOAD,
                        "sweep": {f"{condition.label} {direction}": {"capacitors": values[0], "delays": values[1],
                                                                       "slews": values[2]}
                                  for (condition, direction), values in sweeps.items()}},
        "pulls": {"enable": pull.ENABLE_PULL, "disable": pull.DISABLE_PULL, "disable_doubled": 2 * pull.DISABLE_PULL},
        "cells": [{"name": outcome.name, "written": outcome.error is None, "error": outcome.error,
                   "runs": outcome.runs, "cache_hits": outcome.hits, "worker_seconds": round(outcome.seconds, 2),
                   "spice_seconds": round(outcome.spice_seconds, 2),
                   "checks": outcome.checks, "pins": _pins_summary(outcome.pins, conditions),
                   "bench": outcome.bench, "groups": outcome.groups, "outputs": outcome.outputs,
                   "disable_check": outcome.disable_check, "pull_check": outcome.pull_check,
                   "fill": outcome.fill, "fixed": outcome.fixed, "table_points": outcome.table_points,
                   "full_points": outcome.full_points}
                  for outcome in outcomes],
        "seconds": round(time.time() - started, 1),
        "library_bytes": len(text.encode()),
    }
    if report:
        writer.write_atomic(report, json.dumps(summary, indent=1) + "\n")
    return summary


def _pin_report(name, pin_mine, sweeps, sides, arc_results, definitions):
    """Per pin: every definition's values and the real pin's delays, and the charge over the whole edge."""
    found = {}
    for task, result in pin_mine:
        found.setdefault(task.pin, {})[task.condition] = result["found"]
    charges = {}
    for result in arc_results:
        if result.charge is not None:
            charges.setdefault((result.task.pin, result.task.input_edge), []).append(
                abs(result.charge) / result.task.corner.vdd)
    report = {}
    for pin, by_condition in found.items():
        by_definition = {}
        for definition in definitions:
            runs = by_condition[definition.condition]
            values = pin_fits(sweeps, runs, definition, name, pin, sides[pin])
            delays = {direction: [(side, runs[(side, direction)]["delay"]) for side in sides[pin]] for direction in EDGES}
            estimate = {}
            for direction in EDGES:
                capacitors, sweep_delays, _ = sweeps[(definition.condition, direction)]
                written = float(np.mean(values[direction]))
                row = capacitance.bench_row(name, pin, direction, written,
                                            capacitance.capacitor_delay(capacitors, sweep_delays, written),
                                            delays[direction])
                estimate[direction] = {"ratio": row["ratio"], "error_pct": row["error_pct"]}
            by_definition[definition.label] = {"values": values, "delays": delays, "bench_estimate": estimate}
        report[pin] = {"definitions": by_definition, "sides": sides[pin],
                       "charge": {direction: float(np.mean(charges[(pin, direction)])) if charges.get((pin, direction))
                                  else None for direction in EDGES}}
    return report


def _pins_summary(pins, conditions):
    if not pins:
        return []
    rows = []
    for pin, values in pins.items():
        for direction in EDGES:
            chosen = values["definitions"][CHOSEN.label]["values"][direction]
            spread = [float(np.mean(values["definitions"][capacitance.Definition(condition, CHOSEN.fit).label]
                                    ["values"][direction])) for condition in conditions]
            rows.append({"pin": pin, "edge": direction, "written": float(np.mean(chosen)),
                         "range": [min(chosen), max(chosen)], "side_states": len(chosen),
                         "spread": [min(spread), max(spread)], "charge": values["charge"][direction],
                         "definitions": {label: {"value": float(np.mean(entry["values"][direction])),
                                                 "bench_estimate": entry["bench_estimate"][direction]}
                                         for label, entry in values["definitions"].items()}})
    return rows
