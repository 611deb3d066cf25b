"""One corner's characterisation: driver edges, arc sweeps, checks and the Liberty file."""

import json
import os
import signal
import threading
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import kit as kit_module
from . import pool as workers
from .arcs import capacitance, constraints, sequential, tables
from .arcs.chosen import choice, run_slews
from .arcs.curvature import CurvedCell, curvature_plan, curvature_rows
from .arcs.grids import all_slews, cell_grid
from .arcs.grouping import GroupingError, read_grouping
from .arcs.logic import COMBINATIONAL
from .arcs.model import with_definition
from .arcs.outcome import SideRuns, cell_outcome
from .arcs.pins import bench_jobs, pins_summary, second_bench
from .arcs.sweep import probe_state, sweep_arcs
from .arcs.tasks import (NotBuilt, arc_tasks, cell_pins, disable_tasks, flop_roles, output_tasks, pin_sides,
                         pin_tasks, refuse_unbuilt)
from .corners import load_corner
from .interrupt import Interrupted
from .liberty import writer
from .liberty.header import read_header
from .progress import Progress
from .reports import commit, pending_rows
from .spice import pull
from .spice.tally import Tally
from .wires import wireload
from .wires.layers import corner_layers

EDGES = workers.EDGES


@dataclass
class Plan:
    """What one corner's characterisation runs."""
    kit: object
    corner: object
    header: object
    cells: list
    grids: dict
    unseen: dict
    slews: list
    conditions: list
    definitions: list
    # The corner's written definition and the bottom and top of its ranges
    chosen: object
    ends: tuple

    def driver_targets(self, extra=()):
        """Every slew that a run drives: the cells' indices and unseen slews and, for a flop, the
        search slews that its constraint tables may stand on."""
        flops = [name for name in self.cells if flop_roles(self.kit, name) is not None]
        return sorted({*(slew for name, found in self.grids.items() for slew in all_slews(name, found)),
                       *(slew for found in self.unseen.values() for slew in found),
                       *(slew for name in flops for slew in constraints.search_slews(self.grids[name].slews)),
                       *extra})


def plan_corner(kit, corner, cells, grid=None, candidates=None):
    header = read_header(kit.typ_liberty)
    grids = {name: cell_grid(name, grid) for name in cells}
    # A cell's unseen slews follow its own slew index, so cells on the standard index share them.
    unseen = {name: tables.unseen_slews(found, corner.name) for name, found in grids.items()}
    for name in cells:
        kit_module.subckt_ports(kit, name)
        refuse_unbuilt(kit, name)
    # A definition study tries more driver slews and writes one library a candidate definition.
    slews = capacitance.STUDY_SLEWS if candidates else run_slews(corner.name)
    found = choice(corner.name)
    return Plan(kit, corner, header, cells, grids, unseen, slews, capacitance.conditions(slews),
                capacitance.definitions(slews), found.written, found.ends)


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


# stages

def start_constraints(pool, plan, edges):
    """The setup and hold searches of every flop, in a thread of their own, so that their rounds run
    beside the tables. Returns a function that waits for {cell: Searched}."""
    plans = []
    for name in plan.cells:
        roles = flop_roles(plan.kit, name)
        if roles is not None:
            # The constraint tables start on fixed positions of the standard slew index.
            if tuple(plan.grids[name].slews) != tables.Grid.standard().slews:
                raise NotBuilt(f"{name}: its constraint tables need the standard slew index of "
                               f"{len(tables.Grid.standard().slews)} points, not one of {len(plan.grids[name].slews)}")
            _, ports, inputs, outputs = cell_pins(plan.kit, name)
            plans.append(constraints.flop_plan(plan.kit, plan.corner, name, plan.grids[name], edges, plan.header,
                                               roles, sequential.read_preamble(), ports, inputs, outputs))
    found, problem = {}, []

    def run(tasks):
        return pool.map(workers.constraint_job, tasks, chunksize=1) if tasks else []

    def every_flop():
        try:
            for flop in plans:
                found[flop.cell] = constraints.search_tables(flop, run)
        except BaseException as error:
            problem.append(error)

    thread = threading.Thread(target=every_flop, name="constraint searches", daemon=True)
    thread.start()

    def results():
        thread.join()
        if problem:
            raise problem[0]
        return found
    return results


def capacitor_sweeps(pool, plan, edges):
    """{(condition, edge): (capacitors, delays, slews)} shared by every pin, the first error and the Tally."""
    jobs = [(plan.corner, condition, direction, edges, plan.header)
            for condition in plan.conditions for direction in EDGES]
    sweeps, error, tally = {}, None, Tally()
    for (_, condition, direction, _, _), result in zip(jobs, pool.map(workers.sweep_job, jobs, chunksize=1)):
        if "error" in result:
            error = error or result["error"]
            continue
        sweeps[(condition, direction)] = (result["capacitors"], result["delays"], result["slews"])
        tally.add(result)
    return sweeps, error, tally


def start_side_jobs(pool, plan, sides, edges, driver_edges):
    """The pin, three-state output and disable jobs, started while the tables are swept."""
    kit, corner, header = plan.kit, plan.corner, plan.header
    found = [[task for name in plan.cells for task in pin_tasks(kit, corner, name, sides[name], plan.conditions,
                                                                   driver_edges, header)],
             [task for name in plan.cells for task in output_tasks(kit, corner, name, plan.conditions, driver_edges)],
             [task for name in plan.cells for task in disable_tasks(kit, corner, name, header, plan.grids[name],
                                                                       edges)]]
    started = [pool.map_async(job, tasks, chunksize=1)
               for job, tasks in zip((workers.pin_job, workers.output_job, workers.disable_job), found)]
    return lambda: SideRuns(found[0], started[0].get(), found[1], started[1].get(), found[2], started[2].get())


def curvature_stage(pool, plan, results, merged, edges, driver):
    """{cell: CurvedCell} with every written table's curvature point run on every state that the table
    covers. The driver edges at the new slews join `edges`, and their runs `driver`."""
    plans, wanted = curvature_plan(results, merged, plan.corner, plan.cells)
    targets = sorted({slew for _, points in wanted.values() for slew, _ in points} - set(edges["rise"]))
    if targets:
        found_edges, _, tally = workers.driver_edges(pool, plan.corner, targets)
        driver.add(tally)
        for direction in EDGES:
            edges[direction].update(found_edges[direction])
    jobs = [(replace(result.task, edges=edges[result.task.input_edge]), points, result.delay, result.slew)
            for result, points in wanted.values()]
    done = pool.map(workers.points_job, jobs, chunksize=1)
    direct = {}
    curved = {name: CurvedCell() for name in plans}
    for (result, _), found in zip(wanted.values(), done):
        entry = curved[result.task.cell]
        entry.tally.add(found)
        if found.error:
            entry.error = entry.error or f"curvature point: {found.error}"
        direct[id(result)] = {(slew, load): (delay, slew_value) for slew, load, delay, slew_value in found.unseen}
    for name, cell_plan in plans.items():
        if not curved[name].error:
            curvature_rows(cell_plan, direct, plan.corner, curved[name])
    return curved


def library_comment(corner):
    return (f"Generated by isochron characterise --corner {corner.name}; {corner.mos} {corner.vdd:g} V "
            f"{corner.temp:g} C" + (", temperature outside -40 to 125 C, extrapolated" if corner.extrapolated else ""))


def run_second_bench(pool, plan, outcomes, name, comment, group, driver_edges):
    """Runs the second bench on every input pin value as a library of the written cells holds it."""
    kept = [outcome.model for outcome in outcomes if outcome.error is None]
    written = capacitance.written_values(writer.library_text(name, plan.header, plan.corner, kept, comment, group))
    keys, jobs = bench_jobs(written, plan.corner, plan.chosen.condition, driver_edges, plan.header)
    return keys, jobs, pool.map(workers.bench_job, jobs, chunksize=1)


def write_candidates(folder, plan, kept, name, comment, group):
    """One library a candidate pin capacitance definition, for the definition study."""
    for definition in plan.definitions:
        models = [with_definition(outcome.model, {pin: values["definitions"][definition.label]["values"]
                                                  for pin, values in outcome.pins.items()})
                  for outcome in kept]
        note = f"{comment}; pin capacitance by the {definition.label}, a candidate definition"
        slug = f"{definition.condition.driver}_{definition.condition.slew * 1e12:.4g}ps_{definition.fit}"
        writer.write_atomic(Path(folder) / f"{slug}.lib", writer.library_text(name, plan.header, plan.corner, models,
                                                                              note, group))


# the corner

@dataclass
class Settings:
    """How a corner is run and written, beside what its Plan runs."""
    jobs: int
    out: object
    name: str
    comment: str
    group: tuple = None
    chosen_groups: dict = None
    leave_out: dict = None
    skipped: dict = None
    full_grid: bool = False
    candidates: object = None
    report: object = None
    command: str = ""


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
    # The wire-load group is read before any run, so a bad model file costs nothing.
    group = wireload.corner_group(wire_load, corner_layers(kit, corner)) if wire_load else None
    chosen_groups = read_grouping(grouping) if grouping else None
    leave_out, cells_out = every_corner(pending) if pending else ({}, {})
    skipped = {name: cells_out[name] for name in cells if name in cells_out}
    plan = plan_corner(kit, corner, [name for name in cells if name not in skipped], grid, candidates)
    jobs = jobs or os.cpu_count()
    command = (f"isochron characterise --corner {corner.name} --cells {' '.join(plan.cells)} -j {jobs} --out {out}"
               + (" --full-grid" if full_grid else "") + (f" --wire-load {wire_load}" if wire_load else "")
               + (f" --groups {grouping}" if grouping else ""))
    settings = Settings(jobs, out, library_name or f"isochron_sg13g2_{corner.name}", library_comment(corner), group,
                        chosen_groups, leave_out, skipped, full_grid, candidates, report, command)
    try:
        return run_corner(plan, settings, build, use_cache, started)
    except Interrupted as error:
        raise Interrupted(error.number, f"{corner.name}: stopped by {signal.Signals(error.number).name}; no library "
                          "was written, and the cache keeps every run that finished, so the next run goes on from "
                          "there") from None


def run_corner(plan, settings, build, use_cache, started):
    kit, corner = plan.kit, plan.corner
    with workers.open_pool(settings.jobs, kit, build, plan.header, use_cache) as pool:
        edges, edge_count, driver = workers.driver_edges(pool, corner, plan.driver_targets(plan.slews))
        driver_edges = {direction: {slew: edges[direction][slew] for slew in plan.slews} for direction in EDGES}
        searches = start_constraints(pool, plan, edges)
        sweeps, sweep_error, sweep = capacitor_sweeps(pool, plan, driver_edges)
        sides = {cell: pin_sides(kit, cell) for cell in plan.cells}
        side_runs = start_side_jobs(pool, plan, sides, edges, driver_edges)
        tasks = [task for cell in plan.cells
                 for task in arc_tasks(kit, corner, cell, plan.header, plan.grids[cell], edges, plan.unseen[cell])]
        results, merged = sweep_arcs(pool, workers.TABLE_JOBS, tasks, Progress(f"{corner.name} arcs"),
                                     settings.full_grid, settings.chosen_groups)
        curved = curvature_stage(pool, plan, results, merged, edges, driver)
        found = side_runs()
        searched = searches()
        outcomes = [cell_outcome(kit, corner, cell, results, found, (sweeps, sweep_error, sides[cell], plan.definitions),
                                 plan.grids[cell], merged, curved.get(cell), settings.leave_out, plan.chosen,
                                 plan.ends, searched.get(cell) if flop_roles(kit, cell) else None)
                    for cell in plan.cells]
        bench = run_second_bench(pool, plan, outcomes, settings.name, settings.comment, settings.group, driver_edges)

    for outcome in outcomes:
        if outcome.error is None:
            second_bench(outcome, *bench, plan.chosen)
    kept = [outcome for outcome in outcomes if outcome.error is None]
    text = writer.library_text(settings.name, plan.header, corner, [outcome.model for outcome in kept],
                               settings.comment, settings.group)
    writer.write_atomic(settings.out, text)
    if settings.candidates:
        write_candidates(settings.candidates, plan, kept, settings.name, settings.comment, settings.group)

    counts = {"edges": edges, "edge_count": edge_count, "driver": driver, "sweep": sweep, "sweeps": sweeps,
              "seconds": round(time.time() - started, 1), "library_bytes": len(text.encode())}
    summary = corner_summary(plan, settings, outcomes, counts)
    if settings.report:
        writer.write_atomic(settings.report, json.dumps(summary, indent=1) + "\n")
    return summary


def corner_summary(plan, settings, outcomes, counts):
    """The report of one corner as a dict."""
    corner, edges, driver, sweep = plan.corner, counts["edges"], counts["driver"], counts["sweep"]
    group = settings.group
    slews = {direction: {f"{target:.6e}": {"ck": edge.ck, "slew": edge.slew, "knots": len(edge.spline.knots)}
                         for target, edge in edges[direction].items()} for direction in EDGES}
    return {
        "corner": corner.name, "mos": corner.mos, "vdd": corner.vdd, "temp": corner.temp,
        "extrapolated": corner.extrapolated, "jobs": settings.jobs, "library": str(settings.out),
        "command": settings.command, "full_grid": settings.full_grid, "wire_load": group[0] if group else None,
        "left_out_everywhere": settings.skipped, "commit": commit(),
        # The capacitor sweeps' worker and ngspice time is counted with the driver edges.
        "driver": {"runs": driver.runs, "cache_hits": driver.hits, "edges": counts["edge_count"],
                   "worker_seconds": round(driver.seconds + sweep.seconds, 2),
                   "spice_seconds": round(driver.spice_seconds + sweep.spice_seconds, 2), "slews": slews},
        "capacitance": {"definition": plan.chosen.label, "bottom": plan.ends[0].label, "top": plan.ends[1].label,
                        "sweep_runs": sweep.runs, "sweep_cache_hits": sweep.hits,
                        "output_load": capacitance.OUTPUT_LOAD,
                        "sweep": {f"{condition.label} {direction}": {"capacitors": values[0], "delays": values[1],
                                                                       "slews": values[2]}
                                  for (condition, direction), values in counts["sweeps"].items()}},
        "pulls": {"enable": pull.ENABLE_PULL, "disable": pull.DISABLE_PULL, "disable_doubled": 2 * pull.DISABLE_PULL},
        "cells": [{"name": outcome.name, "written": outcome.error is None, "error": outcome.error,
                   **outcome.tally.rounded(),
                   "checks": outcome.checks,
                   "pins": pins_summary(outcome.pins, plan.conditions, plan.chosen, plan.ends),
                   "bench": outcome.bench, "groups": outcome.groups, "outputs": outcome.outputs,
                   "disable_check": outcome.disable_check, "pull_check": outcome.pull_check,
                   "fill": outcome.fill, "fixed": outcome.fixed, "table_points": outcome.table_points,
                   "full_points": outcome.full_points, "constraints": outcome.constraints,
                   "constraint_rounds": outcome.constraint_rounds,
                   "constraint_runs": outcome.constraint_tally.rounded() if outcome.constraint_tally else None}
                  for outcome in outcomes],
        "seconds": counts["seconds"], "library_bytes": counts["library_bytes"],
    }


# the probes alone, for isochron groups

def probe_states(corner_name, cells, jobs=None, corners_file="corners.toml", build="build", kit_root=None,
                 use_cache=True):
    """{(cell, output, pin): [State]} of every combinational pin at one corner, from its probe points
    alone, which the characterisation runs too and so finds in the cache."""
    kit = kit_module.find_kit(kit_root)
    corner = load_corner(corners_file, kit, corner_name)
    plan = plan_corner(kit, corner, cells)
    with workers.open_pool(jobs or os.cpu_count(), kit, build, plan.header, use_cache) as pool:
        edges = workers.driver_edges(pool, corner, plan.driver_targets())[0]
        tasks = [task for name in cells for task in arc_tasks(kit, corner, name, plan.header, plan.grids[name], edges,
                                                              plan.unseen[name])
                 if task.kind == COMBINATIONAL]
        probes = pool.map(workers.probe_job, tasks, chunksize=1)
    failed = [probe for probe in probes if probe.error]
    if failed:
        raise GroupingError(f"{corner.name}: probe of {failed[0].task.label} failed: {failed[0].error}")
    found = {}
    for task, probe in zip(tasks, probes):
        found.setdefault((task.cell, task.output, task.pin), {}).setdefault(task.side, []).append(probe)
    return {key: [probe_state(parts) for parts in by_side.values()] for key, by_side in found.items()}
