"""One arc's sweep in a worker: every grid point, the unseen points and the pin charge."""

import time
from dataclasses import dataclass, field

import numpy as np

from ..spice import pull
from ..spice.bench import cell_deck_fields, pwl_command
from ..spice.decks import node
from ..spice.session import SpiceError
from .logic import COMBINATIONAL, DISABLE, ENABLE, other_edge
from .measure import NotCrossed, charge, current_off, output_edge
from .tables import bilinear

START = 20e-12
WINDOW_DOUBLINGS = 4
FIRST_WINDOW = 200e-12
MARGIN_SLEWS = 3
# Steps of at most a tenth of the guessed output slew. Against a 25th, the tables of sg13g2_xnor2_1
# and sg13g2_a221oi_1 at tt_1p20V_25C move by 0.05 % at the median and 0.55 % at most (a transition),
# a ninth of the 5 % or 2 ps bound, for a quarter to a third less time (design review T15).
STEPS_PER_SLEW = 10
SMALLEST_STEP = 0.2e-12
FIRST_SLEW_GUESS = 10e-12


class RunFailed(RuntimeError):
    pass


@dataclass
class ArcTask:
    corner: object
    cell: str
    ports: list
    inputs: list
    outputs: list
    pin: str
    output: str
    side: tuple
    sense: str
    input_edge: str
    slews: tuple
    loads: tuple
    edges: dict
    unseen: list
    charge_point: tuple
    header: object
    kind: str = COMBINATIONAL
    level: int = None
    three_state: tuple = ()
    device: str = None
    pull: float = None
    currents: tuple = ()

    @property
    def output_edge(self):
        if self.kind == ENABLE:
            return "rise" if self.level else "fall"
        if self.kind == DISABLE:
            return "fall" if self.level else "rise"
        follows = self.sense == "positive_unate"
        return self.input_edge if follows else other_edge(self.input_edge)

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        kind = "" if self.kind == COMBINATIONAL else f" {self.kind.removeprefix('three_state_')}"
        bench = f", pull {self.pull:g} ohm" if self.kind == DISABLE else ""
        return (f"{self.cell} {self.pin}({self.input_edge}){kind} -> {self.output} [{side or 'no side pins'}]"
                f"{bench} at {self.corner.name}")


@dataclass
class ArcResult:
    task: ArcTask
    delay: list = None
    slew: list = None
    unseen: list = field(default_factory=list)
    charge: float = None
    runs: int = 0
    hits: int = 0
    seconds: float = 0.0
    error: str = None


def pull_setting(task, output):
    """(ohms, rail, release) of the pull on one three-state output for this task's runs.

    An enable run holds the output at the rail opposite to its new level until the input edge
    starts, and a disable run pulls it there for the whole run. Data arcs leave the pull open.
    """
    opposite = 0.0 if task.level else task.corner.vdd
    if output == task.output and task.kind == ENABLE:
        return pull.ENABLE_PULL, opposite, START
    if output == task.output and task.kind == DISABLE:
        return task.pull or pull.DISABLE_PULL, opposite, None
    return pull.ENABLE_PULL, 0.0, 0.0


def _commands(task, edge, load):
    vdd = task.corner.vdd
    if load < 0:
        raise RunFailed(f"{task.label}: a {load * 1e15:.4g} fF external capacitor is negative")
    lines = []
    for pin in task.inputs:
        source = f"v{node(pin)}"
        if pin == task.pin:
            times, volts = edge.pwl(START, vdd)
            lines.append(pwl_command(source, [0.0, *times], [volts[0], *volts]))
        else:
            level = dict(task.side)[pin] * vdd
            lines.append(pwl_command(source, [0.0, 1.0], [level, level]))
    for output in task.outputs:
        lines.append(f"alter cload_{node(output)} = {load:.6e}")
    for output in task.three_state:
        lines += pull.pull_commands(node(output), *pull_setting(task, output))
    return lines


def _measure(task, vectors, input_time):
    """(delay, slew) of an ordinary or enable run, or the disable's current point and its fall time."""
    if task.kind == DISABLE:
        return current_off(vectors["time"], vectors[task.device], input_time, f"{task.device} of {task.cell}")
    return output_edge(vectors["time"], vectors[node(task.output)], task.corner.vdd, task.output_edge == "rise",
                       input_time, task.header)


def saved_vectors(task):
    found = [node(task.output), f"v{node(task.pin)}#branch"]
    return found + [task.device] if task.kind == DISABLE else found


def _point(bench, task, edge, load, window, guess_slew, whole_edge=True):
    """Delay, slew and pin charge at one point; the window doubles until the output completes its edge.

    With `whole_edge` the run lasts until the input has finished its edge, so the charge into the pin
    is complete. Otherwise it ends with the window and the charge is not reported. For a disable arc
    the delay is the enabled device's current falling to 10 % and the slew is that current's fall time.
    """
    header = task.header
    commands = _commands(task, edge, load)
    input_time = edge.middle(START, header.input_fraction(task.input_edge))
    stop = max(input_time + window, START + edge.duration) if whole_edge else input_time + window
    key = bench.key(commands + [f"window {stop:.6e}"])
    if bench.cache is not None:
        found = bench.cache.get(key)
        if found is not None:
            return found, True
    # The input edge's knots are breakpoints, so the step limit only has to follow the output edge.
    tmax = max(SMALLEST_STEP, guess_slew / STEPS_PER_SLEW)
    problem = None
    for _ in range(WINDOW_DOUBLINGS + 1):
        try:
            vectors = bench.simulate(commands, stop, tmax, saved_vectors(task))
        except SpiceError as error:
            raise RunFailed(f"{task.label}, slew {edge.target * 1e12:.4g} ps, load {load * 1e15:.4g} fF: {error}")
        try:
            delay, slew = _measure(task, vectors, input_time)
        except NotCrossed as error:
            problem = error
            stop *= 2
            continue
        except ValueError as error:
            raise RunFailed(f"{task.label}, slew {edge.target * 1e12:.4g} ps, load {load * 1e15:.4g} fF: {error}")
        inside = (vectors["time"] >= START) & (vectors["time"] <= START + edge.duration)
        current = vectors[f"v{node(task.pin)}#branch"]
        result = {"delay": delay, "slew": slew, "charge": charge(vectors["time"][inside], current[inside])}
        if not all(np.isfinite(list(result.values()))):
            raise RunFailed(f"{task.label}: non-finite measurement at slew {edge.target * 1e12:.4g} ps, load {load * 1e15:.4g} fF")
        if bench.cache is not None:
            bench.cache.put(key, result)
        return result, False
    raise RunFailed(f"{task.label}, slew {edge.target * 1e12:.4g} ps, load {load * 1e15:.4g} fF: {problem} "
                    f"after {WINDOW_DOUBLINGS} doublings of the window")


@dataclass
class ProbeResult:
    """The first load of every slew row and the whole middle row of one side state and input edge."""

    task: ArcTask
    column: list = None
    middle_row: list = None
    charge: float = None
    runs: int = 0
    hits: int = 0
    seconds: float = 0.0
    error: str = None

    @property
    def middle(self):
        return len(self.task.slews) // 2

    def values(self, quantity):
        """Probe values in a fixed order: the first column, then the middle row after its first load."""
        return [point[quantity] for point in self.column + self.middle_row]


@dataclass
class RowResult:
    task: ArcTask
    slew_index: int
    points: list = None
    runs: int = 0
    hits: int = 0
    seconds: float = 0.0
    error: str = None


def _use_cell(bench, kit, task):
    fields = cell_deck_fields(kit, task.corner, task.cell, task.ports, task.inputs, task.outputs, task.three_state,
                              task.currents)
    bench.use(f"{task.corner.name}_{task.cell}", "cell.sp", **fields)


def _row(bench, task, slew_index, start, counter):
    """The loads after the first of one slew row, each window and step guessed from the load before."""
    edge = task.edges[task.slews[slew_index]]
    points, previous = [], start
    for load_index in range(1, len(task.loads)):
        load = task.loads[load_index]
        ratio = load / task.loads[load_index - 1]
        window = ratio * (previous["delay"] + MARGIN_SLEWS * previous["slew"]) + 20e-12
        found, hit = _point(bench, task, edge, load, window, previous["slew"], whole_edge=False)
        counter.hits += hit
        points.append(found)
        previous = found
    return points


def run_probe(bench, kit, task):
    """Probe points of one side state and input edge; every one of them is also a point of the full grid."""
    clock = time.perf_counter()
    result = ProbeResult(task)
    _use_cell(bench, kit, task)
    start_runs = bench.runs
    try:
        # The output slew at the first load only grows with the input slew, so each row's first
        # point takes its step from the row below.
        column, guess = [], FIRST_SLEW_GUESS
        for slew_index, target in enumerate(task.slews):
            window = FIRST_WINDOW
            if column:
                below = column[-1]
                window = max(FIRST_WINDOW, 2 * (below["delay"] + MARGIN_SLEWS * below["slew"]) + 0.5 * target)
            found, hit = _point(bench, task, task.edges[target], task.loads[0], window, guess,
                                whole_edge=slew_index == task.charge_point[0])
            result.hits += hit
            column.append(found)
            guess = found["slew"]
        result.column = column
        result.middle_row = _row(bench, task, result.middle, column[result.middle], result)
        result.charge = column[task.charge_point[0]]["charge"]
    except RunFailed as error:
        result.error = str(error)
    result.runs = bench.runs - start_runs
    result.seconds = time.perf_counter() - clock
    return result


def run_row(bench, kit, task, slew_index, start):
    """One slew row of the full grid from its first point, which the probe ran."""
    clock = time.perf_counter()
    result = RowResult(task, slew_index)
    _use_cell(bench, kit, task)
    start_runs = bench.runs
    try:
        result.points = _row(bench, task, slew_index, start, result)
    except RunFailed as error:
        result.error = str(error)
    result.runs = bench.runs - start_runs
    result.seconds = time.perf_counter() - clock
    return result


def full_tables(probe, rows):
    """(delay, slew) tables from a probe and the rows {slew index: points} that it did not run."""
    delays, slews = [], []
    for slew_index, first in enumerate(probe.column):
        points = probe.middle_row if slew_index == probe.middle else rows[slew_index]
        delays.append([first["delay"]] + [point["delay"] for point in points])
        slews.append([first["slew"]] + [point["slew"] for point in points])
    return delays, slews


def run_unseen(bench, kit, task, delays, slews):
    """[(slew, load, delay, transition)] at the task's unseen points, windows guessed from the given tables."""
    clock = time.perf_counter()
    result = ArcResult(task)
    _use_cell(bench, kit, task)
    start_runs = bench.runs
    try:
        for target, load in task.unseen:
            edge = task.edges[target]
            delay = bilinear(task.slews, task.loads, delays, target, load)
            slew = bilinear(task.slews, task.loads, slews, target, load)
            found, hit = _point(bench, task, edge, load, 1.5 * (delay + MARGIN_SLEWS * slew) + 20e-12, slew,
                                whole_edge=False)
            result.hits += hit
            result.unseen.append((target, load, found["delay"], found["slew"]))
    except RunFailed as error:
        result.error = str(error)
    result.runs = bench.runs - start_runs
    result.seconds = time.perf_counter() - clock
    return result


def combine(task, probe, rows, unseen, delays=None, slews=None):
    """One side state and input edge as an ArcResult. A state that shares another's grid passes its tables."""
    parts = [probe, *rows, unseen]
    result = ArcResult(task, delays, slews, list(unseen.unseen) if unseen is not None else [], probe.charge)
    for part in parts:
        if part is None:
            continue
        result.runs += part.runs
        result.hits += part.hits
        result.seconds += part.seconds
        result.error = result.error or part.error
    return result


def run_arc(bench, kit, task):
    """The whole sweep of one side state and input edge in this worker, with its own full grid."""
    probe = run_probe(bench, kit, task)
    if probe.error:
        return combine(task, probe, [], None)
    rows = {index: run_row(bench, kit, task, index, probe.column[index])
            for index in range(len(task.slews)) if index != probe.middle}
    failed = [row for row in rows.values() if row.error]
    if failed:
        return combine(task, probe, failed, None)
    delays, slews = full_tables(probe, {index: row.points for index, row in rows.items()})
    unseen = run_unseen(bench, kit, task, delays, slews)
    return combine(task, probe, list(rows.values()), unseen, delays, slews)
