"""ngspice runs of the timed paths on the kit's transistor netlists."""

import math
import multiprocessing
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..arcs.measure import NotCrossed, crossings
from ..corners import load_corner
from ..kit import find_kit
from ..liberty.header import read_header
from ..spice.bench import Bench, pwl_command
from ..spice.pull import ENABLE_PULL, SWITCH_MODEL, pull_lines
from ..spice.session import Session, SpiceError
from ..stimulus.driver import DriverError, driver_fields, find_edge
from ..wires.layers import LayerError, corner_layers
from .library import PathError, library_arcs
from .netlist import build_paths, spice_instances, spice_loads

START = 50e-12
RAMP = 50e-12
# A whole path is one circuit of up to 180 cells, so its runs take a looser time-step control than
# a cell bench. With trtol 1 and steps of at most 20 ps, the paths at tt_1p20V_25C arrive within
# 0.13 % of trtol 0.15 and 2 ps steps, in a half to a quarter of the time (design review T15).
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
TIME_STEP = 20e-12
WINDOW_DOUBLINGS = 3

# First guess of the time that one edge needs to cross a path, when OpenSTA gives none
WINDOW_BASE = 200e-12
WINDOW_PER_STAGE = 100e-12
WINDOW_PER_FARAD = 10e-12 / 1e-15
# A window from OpenSTA's arrival at the last measured stage: this share more, and the base on top
WINDOW_MARGIN = 1.3


@dataclass
class SpicePath:
    name: str
    input_slew: dict
    arrivals: dict
    slews: dict
    window: float
    runs: int
    seconds: float


@dataclass
class SpiceTiming:
    corner: str
    vdd: float
    library: str
    paths: list
    results: dict = field(default_factory=dict)
    skipped: tuple = ()
    version: str = ""
    seconds: float = 0.0


class _Unsettled(Exception):
    pass


def _where(path, corner):
    return f"path {path.name} at {corner.name}"


def _node_name(path, index):
    if index == 0:
        return "path input (in)"
    stage = path.stages[index - 1]
    return f"stage {index} ({stage.label}) output n{index}"


def _edge_at(times, volts, vdd, rising, header, what):
    """50 % time and 20-80 % slew of the one edge in the window, or _Unsettled if it is not complete yet."""
    edge = "rise" if rising else "fall"
    middle = header.output_fraction(edge) * vdd
    against = crossings(times, volts, middle, not rising)
    if len(against):
        raise PathError(f"{what} crosses {middle:.4g} V {'falling' if rising else 'rising'}, "
                        f"against its expected {edge}")
    found = crossings(times, volts, middle, rising)
    if len(found) > 1:
        raise PathError(f"{what} crosses {middle:.4g} V {len(found)} times in one edge")
    low, high = header.slew_fractions(edge)
    settled = volts[-1] >= high * vdd if rising else volts[-1] <= low * vdd
    if len(found) == 0 or not settled:
        raise _Unsettled(f"{what} has not completed its {edge} ({volts[-1]:.4g} V at the end of the window)")
    first, second = (low, high) if rising else (high, low)
    start = crossings(times, volts, first * vdd, rising)
    end = crossings(times, volts, second * vdd, rising)
    if len(start) == 0 or len(end) == 0:
        raise _Unsettled(f"{what} does not cross both slew thresholds of its {edge}")
    return float(found[0]), float(end[-1] - start[-1]) / header.slew_derate_from_library


def _measure(vectors, path, corner, header, start):
    times = vectors["time"]
    middles, widths = [], []
    for index, edge in enumerate(path.edges(start)):
        what = f"{_where(path, corner)}, {start} start: {_node_name(path, index)}"
        middle, slew = _edge_at(times, vectors[f"n{index}" if index else "in"], corner.vdd, edge == "rise", header, what)
        middles.append(middle)
        widths.append(slew)
    return [middle - middles[0] for middle in middles], widths


def first_window(path, arrival=None):
    """The first run's window: from OpenSTA's latest arrival at the path's last measured stage where
    it is given, else from the path's size. A window that is short doubles, so the guess moves only
    the run time, never the delays."""
    if arrival is not None:
        if not (math.isfinite(arrival) and arrival > 0):
            raise PathError(f"path {path.name}: an arrival of {arrival!r} s gives no window")
        return WINDOW_BASE + WINDOW_MARGIN * arrival
    return WINDOW_BASE + WINDOW_PER_STAGE * len(path.stages) + WINDOW_PER_FARAD * sum(path.loads)


def spice_pulls(path, vdd):
    """Pull networks that hold each enable stage's floating output at the rail opposite to its edge
    until the path's input ramp starts."""
    lines = []
    for index, stage in path.enable_stages():
        rail = 0.0 if stage.enabled_edge == "rise" else vdd
        lines += pull_lines(f"n{index}", ENABLE_PULL, rail, START)
    return "\n".join([SWITCH_MODEL, *lines]) if lines else ""


def input_edges(bench, kit, corner, path, starts):
    """{start: Edge} of the driver edges that a path replays at its input, or None for the ramp into
    sg13g2_buf_2."""
    if path.input_slew is None:
        return None
    bench.use(f"driver_{corner.name}", "driver.sp", **driver_fields(kit, corner))
    found = {}
    for start in starts:
        try:
            found[start] = find_edge(bench, corner, start, path.input_slew)[0]
        except (DriverError, NotCrossed, SpiceError) as error:
            raise PathError(f"{_where(path, corner)}: no {start} driver edge of {path.input_slew * 1e12:g} ps: "
                            f"{error}") from None
    return found


def ramp_command(path, start, low, high, stop, edges=None):
    """The source at the path input: a RAMP into sg13g2_buf_2, or the replayed driver edge."""
    if edges is None:
        return pwl_command("vramp", [0.0, START, START + RAMP, stop], [low, low, high, high])
    times, volts = edges[start].pwl(START, max(low, high))
    return pwl_command("vramp", [0.0, *times, stop], [low, *volts, high])


def run_path(bench, kit, corner, header, path, library, starts=None, arrival=None):
    """One run a start edge, every start of the path unless told. The first window follows `arrival`
    (see first_window) and doubles until every stage completes its edge."""
    clock = time.perf_counter()
    where = _where(path, corner)
    starts = path.starts if starts is None else tuple(starts)
    for start in starts:
        if start not in path.starts:
            raise PathError(f"{where}: no {start} start, the path has {' and '.join(path.starts)} only")
    edges = input_edges(bench, kit, corner, path, starts)
    saves = ["in", *(f"n{index}" for index in range(1, len(path.stages) + 1))]
    fields = dict(path=path.name, library=library, corner=corner.name, corner_lib=kit.corner_lib, mos=corner.mos,
                  netlist=kit.netlist, temp=corner.temp, vdd=corner.vdd, options=OPTIONS,
                  instances=spice_instances(kit, path), loads=spice_loads(path), pulls=spice_pulls(path, corner.vdd),
                  saves=" ".join(f"v({name})" for name in saves))
    try:
        bench.use(f"{corner.name}_{path.name}", "path.sp", **fields)
    except SpiceError as error:
        raise PathError(f"{where}: ngspice cannot load the deck: {error}") from None

    # Each start edge begins from the operating point, as every table point and signoff's own arcs
    # runs do. A second edge in the same run would find the stacks' inner nodes at other voltages
    # than the operating point, which moves some stage delays by several percent.
    arrivals, slews, windows = {}, {}, []
    runs = 0
    for start in starts:
        window = first_window(path, arrival)
        low, high = (0.0, corner.vdd) if start == "rise" else (corner.vdd, 0.0)
        for _ in range(WINDOW_DOUBLINGS + 1):
            # A replayed driver edge is in the window on top of its own length.
            stop = START + window + (edges[start].duration if edges else 0.0)
            ramp = ramp_command(path, start, low, high, stop, edges)
            try:
                vectors = bench.simulate([ramp], stop, TIME_STEP, saves)
            except SpiceError as error:
                raise PathError(f"{where}: ngspice run failed: {error}") from None
            runs += 1
            try:
                arrivals[start], slews[start] = _measure(vectors, path, corner, header, start)
            except _Unsettled as problem:
                unsettled = problem
                window *= 2
                continue
            windows.append(window)
            break
        else:
            raise PathError(f"{unsettled} after {WINDOW_DOUBLINGS} doublings of the window")
    return SpicePath(path.name, {start: slews[start][0] for start in starts}, arrivals, slews, max(windows), runs,
                     time.perf_counter() - clock)


def corner_paths(kit, corner, found):
    """The library's paths with the wired path at the corner's layer RC."""
    try:
        layers = corner_layers(kit, corner)
    except LayerError as error:
        raise PathError(f"wired path at {corner.name}: {error}") from None
    return build_paths(found, layers)


def circuit(path):
    return path.stages, path.tail, path.fanout, path.loads, path.starts, path.wires, path.input_slew, path.copy_load


def _setting(corner_name, library, corners_file, kit_root):
    kit = find_kit(kit_root)
    corner = load_corner(corners_file, kit, corner_name)
    found = library_arcs(library)
    return kit, corner, read_header(kit.typ_liberty), found, corner_paths(kit, corner, found)


def _path_job(job):
    corner_name, library, folder, corners_file, kit_root, index, start, arrival = job
    kit, corner, header, found, paths = _setting(corner_name, library, corners_file, kit_root)
    bench = Bench(kit, folder, None, "paths")
    try:
        return run_path(bench, kit, corner, header, paths[index], found.name, (start,), arrival), bench.version
    except PathError as error:
        return str(error), bench.version


def _joined(parts):
    first = parts[0]
    for part in parts[1:]:
        first.input_slew.update(part.input_slew)
        first.arrivals.update(part.arrivals)
        first.slews.update(part.slews)
        first.window = max(first.window, part.window)
        first.runs += part.runs
        first.seconds += part.seconds
    return first


def spice_timing(corner_name, library, build="build", corners_file="corners.toml", kit_root=None, jobs=1,
                 arrivals=None):
    """One ngspice run a path and start edge at one corner, spread over jobs workers.
    The paths come from the library's cells and arcs, the delays do not. `arrivals`, {path name:
    seconds}, only sets each path's first window."""
    arrivals = arrivals or {}
    clock = time.perf_counter()
    kit, corner, header, found, paths = _setting(corner_name, library, corners_file, kit_root)
    folder = Path(build) / "run" / "paths" / corner.name
    # Paths that differ only in how OpenSTA reads their wires are one circuit, run once.
    first = {}
    for index, path in enumerate(paths):
        first.setdefault(circuit(path), index)
    # The fanout-4 chain runs longest, then the load path, so they go first.
    order = sorted(set(first.values()), key=lambda index: (-paths[index].fanout, -sum(paths[index].loads)))
    wanted = [(corner_name, str(library), str(folder / f"{paths[index].name}_{start}"), corners_file, kit_root, index,
               start, arrivals.get(paths[index].name)) for index in order for start in paths[index].starts]
    if jobs > 1:
        context = multiprocessing.get_context("spawn")
        with context.Pool(min(jobs, len(wanted))) as pool:
            done = pool.map(_path_job, wanted, chunksize=1)
    else:
        done = [_path_job(job) for job in wanted]

    timing = SpiceTiming(corner.name, corner.vdd, found.name, paths, skipped=found.skipped,
                         version=Session.version_name(done[0][1]))
    joined = {}
    for index in order:
        parts = [result for job, (result, _) in zip(wanted, done) if job[5] == index]
        for result in parts:
            if isinstance(result, str):
                raise PathError(result)
        joined[index] = _joined(parts)
    for path in paths:
        timing.results[path.name] = replace(joined[first[circuit(path)]], name=path.name)
    timing.seconds = time.perf_counter() - clock
    return timing
