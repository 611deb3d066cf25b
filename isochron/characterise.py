"""One corner's characterisation: driver edges, arc sweeps, checks and the Liberty file."""

import json
import multiprocessing
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit as kit_module
from .arcs import cellrun, logic, measure, tables
from .arcs.cellrun import ArcTask, run_arc
from .corners import load_corners
from .liberty import writer
from .reports import commit
from .liberty.header import read_header
from .spice.bench import Bench, source_code_digest
from .spice.cache import Cache
from .stimulus import driver, spline
from .stimulus.driver import Edge, find_edge

EDGES = ("rise", "fall")
_worker = {}


def measurement_digest(header):
    """Changes whenever the code or a parameter that turns vectors into numbers changes."""
    return source_code_digest(measure, cellrun, driver, spline, tables) + repr(header)


def _start_worker(counter, kit_root, build, header, use_cache):
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    kit = kit_module.find_kit(kit_root)
    folder = Path(build) / "run" / f"w{number}"
    cache = Cache(Path(build) / "cache" / "results.sqlite") if use_cache else None
    _worker.update(kit=kit, bench=Bench(kit, folder, cache, measurement_digest(header)))


def _driver_job(job):
    corner, direction, target = job
    bench, kit = _worker["bench"], _worker["kit"]
    bench.use(f"driver_{corner.name}", "driver.sp", **driver.driver_fields(kit, corner))
    key = bench.key([f"driver edge {direction} {target:.6e}"])
    cached = bench.cache.get(key) if bench.cache is not None else None
    if cached is not None:
        return Edge.from_dict(cached), 1, 0
    before = bench.runs
    edge, _ = find_edge(bench, corner, direction, target)
    if bench.cache is not None:
        bench.cache.put(key, edge.as_dict())
    return edge, 0, bench.runs - before


def _arc_job(task):
    return run_arc(_worker["bench"], _worker["kit"], task)


@dataclass
class CellOutcome:
    name: str
    model: object = None
    error: str = None
    checks: list = field(default_factory=list)
    runs: int = 0
    hits: int = 0
    seconds: float = 0.0


class NotBuilt(RuntimeError):
    pass


def refuse_unbuilt(kit, name):
    """Cells whose arc kinds are not built yet are refused before any run."""
    pins = kit_module.cell_logic(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    for output, info in pins.items():
        if info["direction"] != "output":
            continue
        if info["three_state"] or not info["function"]:
            raise NotBuilt(f"{name}: output {output} is three-state or has no function, and such arcs are not built yet "
                           "(signoff/pending)")
        arcs = logic.sensitised_arcs(inputs, output, logic.Function.parse(info["function"]))
        for pin in inputs:
            sides = [arc for arc in arcs if arc.pin == pin]
            if len(sides) > 1:
                raise NotBuilt(f"{name}: pin {pin} sensitises {output} in {len(sides)} side states, and when groups "
                               "are not built yet (signoff/pending)")


def _cell_model(kit, name, results, header, grid):
    """Tables, senses, capacitance and the unseen-point check for one cell."""
    pins = kit_module.cell_logic(kit, name)
    outputs = [pin for pin, info in pins.items() if info["direction"] == "output"]
    checks = []
    timings = {output: [] for output in outputs}
    capacitance = {}
    for output in outputs:
        by_pin = {}
        for result in results:
            if result.task.output == output:
                by_pin.setdefault(result.task.pin, []).append(result)
        for pin, group in by_pin.items():
            tables_for = {}
            for result in group:
                edge = result.task.output_edge
                tables_for[f"cell_{edge}"] = result.delay
                tables_for[f"{edge}_transition"] = result.slew
                for kind, values, position in (("delay", result.delay, 2), ("slew", result.slew, 3)):
                    points = [(point[0], point[1], point[position]) for point in result.unseen]
                    ratio, where, table_value, direct = tables.worst_unseen(grid, values, points)
                    checks.append({"table": f"{name}/{pin}->{output}/{result.task.input_edge}/{kind}",
                                   "ratio": ratio, "slew": where[0], "load": where[1],
                                   "table_value": table_value, "direct": direct,
                                   "error_pct": 100 * (table_value - direct) / direct})
            timings[output].append(writer.Timing(pin, group[0].task.sense, None, tables_for))
        for result in results:
            if result.task.output == output and result.charge is not None:
                capacitance.setdefault((result.task.pin, result.task.input_edge), []).append(
                    abs(result.charge) / result.task.corner.vdd)

    model_pins = []
    for pin, info in pins.items():
        entry = writer.Pin(pin, info["direction"], info["function"], info["three_state"])
        if info["direction"] == "input":
            rise, fall = capacitance.get((pin, "rise")), capacitance.get((pin, "fall"))
            if not rise or not fall:
                raise RuntimeError(f"{name}: no capacitance measured on {pin}")
            entry.rise_capacitance, entry.fall_capacitance = float(np.mean(rise)), float(np.mean(fall))
            entry.rise_range, entry.fall_range = (min(rise), max(rise)), (min(fall), max(fall))
        else:
            entry.max_capacitance = grid.loads[-1]
            entry.timings = timings[pin]
        model_pins.append(entry)
    model = writer.CellModel(name, kit_module.cell_area(kit, name), model_pins, grid.slews, grid.loads)
    return model, checks


def _tasks(kit, corner, name, header, grid, edges, unseen):
    pins = kit_module.cell_logic(kit, name)
    ports = kit_module.subckt_ports(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    outputs = [pin for pin, info in pins.items() if info["direction"] == "output"]
    jobs = []
    middle = grid.middle[0]
    for output in outputs:
        function = logic.Function.parse(pins[output]["function"])
        for arc in logic.sensitised_arcs(inputs, output, function):
            for input_edge in EDGES:
                label = f"{corner.name} {name} {arc.pin} {arc.side} {input_edge}"
                loads = tables.unseen_loads(grid, label)
                points = list(zip(unseen, loads))
                jobs.append(ArcTask(corner, name, ports, inputs, outputs, arc.pin, output, arc.side, arc.sense,
                                    input_edge, grid.slews, grid.loads, edges[input_edge], points, (middle, 0), header))
    return jobs


def characterise(corner_name, cells, out, jobs=None, corners_file="corners.toml", build="build",
                 kit_root=None, grid=None, use_cache=True, report=None, library_name=None):
    """Characterise cells at one corner and write their Liberty. Returns the report as a dict."""
    started = time.time()
    kit = kit_module.find_kit(kit_root)
    corners = load_corners(corners_file, kit)
    if corner_name not in corners:
        raise SystemExit(f"{corners_file}: no corner named {corner_name}")
    corner = corners[corner_name]
    header = read_header(kit.typ_liberty)
    grid = grid or tables.Grid.standard()
    unseen = tables.unseen_slews(grid, corner.name)
    for name in cells:
        kit_module.subckt_ports(kit, name)
        refuse_unbuilt(kit, name)
    jobs = jobs or os.cpu_count()

    context = multiprocessing.get_context("spawn")
    counter = context.Value("i", 0)
    with context.Pool(jobs, _start_worker, (counter, str(kit.root), build, header, use_cache)) as pool:
        # driver edges
        wanted = [(corner, direction, target) for direction in EDGES for target in [*grid.slews, *unseen]]
        found = pool.map(_driver_job, wanted, chunksize=1)
        edges = {direction: {} for direction in EDGES}
        driver_runs = driver_hits = 0
        for (_, direction, target), (edge, hits, runs) in zip(wanted, found):
            edges[direction][target] = edge
            driver_runs += runs
            driver_hits += hits

        # arc sweeps
        work = {name: _tasks(kit, corner, name, header, grid, edges, unseen) for name in cells}
        flat = [task for name in cells for task in work[name]]
        results = pool.map(_arc_job, flat, chunksize=1)

    outcomes = []
    for name in cells:
        mine = [result for result in results if result.task.cell == name]
        outcome = CellOutcome(name, runs=sum(r.runs for r in mine), hits=sum(r.hits for r in mine),
                              seconds=sum(r.seconds for r in mine))
        errors = [result.error for result in mine if result.error]
        if errors:
            outcome.error = errors[0]
        else:
            outcome.model, outcome.checks = _cell_model(kit, name, mine, header, grid)
            missed = [check for check in outcome.checks if check["ratio"] > 1]
            if missed:
                worst = max(missed, key=lambda check: check["ratio"])
                outcome.error = (f"unseen-point check: {worst['table']} is {worst['error_pct']:+.2f} % off ngspice at "
                                 f"slew {worst['slew'] * 1e9:.4g} ns, load {worst['load'] * 1e12:.4g} pF")
        outcomes.append(outcome)

    kept = [outcome.model for outcome in outcomes if outcome.error is None]
    comment = (f"Generated by isochron characterise --corner {corner.name}; {corner.mos} {corner.vdd:g} V {corner.temp:g} C"
               + (", temperature outside -40 to 125 C, extrapolated" if corner.extrapolated else ""))
    name = library_name or f"isochron_sg13g2_{corner.name}"
    text = writer.library_text(name, header, corner, kept, comment)
    writer.write_atomic(out, text)

    summary = {
        "corner": corner.name, "mos": corner.mos, "vdd": corner.vdd, "temp": corner.temp,
        "extrapolated": corner.extrapolated, "jobs": jobs, "library": str(out),
        "command": f"isochron characterise --corner {corner.name} --cells {' '.join(cells)} -j {jobs} --out {out}",
        "commit": commit(),
        "driver": {"runs": driver_runs, "cache_hits": driver_hits, "edges": len(wanted),
                   "slews": {direction: {f"{target:.6e}": {"ck": edge.ck, "slew": edge.slew, "knots": len(edge.spline.knots)}
                                         for target, edge in edges[direction].items()} for direction in EDGES}},
        "cells": [{"name": outcome.name, "written": outcome.error is None, "error": outcome.error,
                   "runs": outcome.runs, "cache_hits": outcome.hits, "worker_seconds": round(outcome.seconds, 2),
                   "checks": outcome.checks} for outcome in outcomes],
        "seconds": round(time.time() - started, 1),
    }
    if report:
        writer.write_atomic(report, json.dumps(summary, indent=1) + "\n")
    return summary
