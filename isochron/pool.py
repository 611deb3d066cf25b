"""The worker pool of a characterisation and the jobs that its workers run."""

import functools
import multiprocessing
import time
from pathlib import Path

from . import kit as kit_module
from .arcs import capacitance, cellrun, constraints, measure, sequential, tables, threestate
from .arcs.capacitance import CapacitanceError
from .arcs.threestate import ThreeStateError
from .interrupt import leave_to_parent
from .spice import pull
from .spice.bench import Bench, source_code_digest
from .spice.cache import Cache
from .spice.tally import Tally
from .stimulus import driver, spline
from .stimulus.driver import Edge, find_edge

EDGES = ("rise", "fall")
_worker = {}


def measurement_digest(header):
    """Changes whenever the code or a parameter that turns vectors into numbers changes."""
    return source_code_digest(measure, cellrun, capacitance, driver, spline, tables, threestate, pull,
                              sequential, constraints) + repr(header)


def start_worker(counter, kit_root, build, header, use_cache):
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    kit = kit_module.find_kit(kit_root)
    folder = Path(build) / "run" / f"w{number}"
    cache = Cache(Path(build) / "cache" / "results.sqlite") if use_cache else None
    _worker.update(kit=kit, bench=Bench(kit, folder, cache, measurement_digest(header)))
    # After ngspice has started, so that no handler of its own takes the signal.
    leave_to_parent()


def open_pool(jobs, kit, build, header, use_cache):
    """A pool of spawned workers, each with its own run folder and ngspice session."""
    context = multiprocessing.get_context("spawn")
    counter = context.Value("i", 0)
    return context.Pool(jobs, start_worker, (counter, str(kit.root), build, header, use_cache))


def counted(job):
    """A worker's job that also reports the seconds spent inside ngspice's analyses during the call: a
    result dict gets 'spice_seconds', a tuple one more element and any other result an attribute."""
    @functools.wraps(job)
    def counted_job(argument):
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
    return counted_job


# driver edges

@counted
def driver_job(job):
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


def driver_edges(pool, corner, targets):
    """{direction: {slew: Edge}} of the driver stage, the count of edges and the Tally of their jobs."""
    wanted = [(corner, direction, target) for direction in EDGES for target in targets]
    found = pool.map(driver_job, wanted, chunksize=1)
    edges = {direction: {} for direction in EDGES}
    tally = Tally()
    for (_, direction, target), (edge, hits, runs, seconds, spent) in zip(wanted, found):
        edges[direction][target] = edge
        tally.add({"runs": runs, "hits": hits, "seconds": seconds, "spice_seconds": spent})
    return edges, len(wanted), tally


# table points

@counted
def probe_job(task):
    return cellrun.run_probe(_worker["bench"], _worker["kit"], task)


@counted
def check_job(job):
    task, probe = job
    return cellrun.run_fill_check(_worker["bench"], _worker["kit"], task, probe, task.fill_points)


@counted
def row_job(job):
    task, slew_index, known = job
    return cellrun.run_row(_worker["bench"], _worker["kit"], task, slew_index, known)


@counted
def unseen_job(job):
    task, delays, slews = job
    return cellrun.run_unseen(_worker["bench"], _worker["kit"], task, delays, slews)


@counted
def points_job(job):
    task, points, delays, slews = job
    return cellrun.run_points(_worker["bench"], _worker["kit"], task, points, delays, slews)


@counted
def constraint_job(task):
    return constraints.run_constraint(_worker["bench"], _worker["kit"], task)


# The jobs that the table sweep submits, by the kind of step.
TABLE_JOBS = {"probe": probe_job, "check": check_job, "row": row_job, "unseen": unseen_job, "off-grid": points_job}


# pin capacitance

@counted
def sweep_job(job):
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


@counted
def pin_job(task):
    bench, kit = _worker["bench"], _worker["kit"]
    clock = time.perf_counter()
    try:
        found, runs, hits = capacitance.pin_runs(bench, kit, task.corner, task.header, task.edges, task.condition,
                                                 task.cell, task.ports, task.pin, task.inputs, task.outputs, task.sides,
                                                 roles=task.roles, preamble=task.preamble)
    except CapacitanceError as error:
        return {"error": str(error), "runs": 0, "hits": 0, "seconds": time.perf_counter() - clock}
    return {"found": found, "runs": runs, "hits": hits, "seconds": time.perf_counter() - clock}


@counted
def bench_job(job):
    corner, condition, direction, value, edges, header = job
    bench, kit = _worker["bench"], _worker["kit"]
    before, clock = bench.runs, time.perf_counter()
    try:
        found, hit = capacitance.capacitor_run(bench, kit, corner, header, edges, condition, direction, value)
    except CapacitanceError as error:
        return {"error": str(error), "runs": bench.runs - before, "seconds": time.perf_counter() - clock}
    return {"delay": found["delay"], "runs": bench.runs - before, "hits": int(hit),
            "seconds": time.perf_counter() - clock}


# three-state outputs

@counted
def output_job(task):
    bench, kit = _worker["bench"], _worker["kit"]
    clock, before = time.perf_counter(), bench.runs
    try:
        found, hits = threestate.output_runs(bench, kit, task.corner, task.edges, task.condition, task.cell,
                                             task.ports, task.output, task.inputs, task.states)
    except (ThreeStateError, kit_module.KitError) as error:
        return {"error": str(error), "runs": bench.runs - before, "hits": 0, "seconds": time.perf_counter() - clock}
    return {"found": found, "runs": bench.runs - before, "hits": hits, "seconds": time.perf_counter() - clock}


@counted
def disable_job(task):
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
