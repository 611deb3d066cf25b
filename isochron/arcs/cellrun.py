"""One arc's sweep in a worker: every grid point, the unseen points and the pin charge."""

import time
from dataclasses import dataclass, field

import numpy as np

from ..spice import pull
from ..spice.bench import cell_deck_fields, pwl_command
from ..spice.decks import node
from ..spice.session import SpiceError
from .logic import COMBINATIONAL, DISABLE, ENABLE, SEQUENTIAL, other_edge
from .measure import NotCrossed, charge, current_off, output_edge
from . import sequential, tables

START = 20e-12
WINDOW_DOUBLINGS = 4
FIRST_WINDOW = 200e-12
MARGIN_SLEWS = 3
# Steps of at most a tenth of the guessed output slew. Against a 25th, the tables of sg13g2_xnor2_1
# and sg13g2_a221oi_1 at tt_1p20V_25C move by 0.05 % at the median and 0.55 % at most (a transition),
# a ninth of the 5 % or 2 ps bound, for a quarter to a third less time (design review T15).
STEPS_PER_SLEW = 10
SMALLEST_STEP = 0.2e-12
STEP_SLACK = 1.5
FIRST_SLEW_GUESS = 10e-12
DOWN_SLEW_SHARE = 0.75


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
    fill_points: tuple = ()
    # A flop's pin roles and preamble; its measured edge starts when the preamble ends
    roles: object = None
    preamble: object = None

    def start(self, load):
        return self.preamble.start(load) if self.kind in SEQUENTIAL else START

    @property
    def output_edge(self):
        if self.kind == ENABLE or self.kind in SEQUENTIAL:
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
    fill: dict = None
    points: int = 0
    full_points: int = 0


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
    if task.kind in SEQUENTIAL:
        try:
            stimulus = sequential.arc_stimulus(task, edge, task.roles, task.preamble, load)
        except sequential.SequentialError as error:
            raise RunFailed(str(error)) from None
        lines += [pwl_command(f"v{node(pin)}", *stimulus[pin]) for pin in task.inputs]
    for pin in task.inputs if task.kind not in SEQUENTIAL else ():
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
    start = task.start(load)
    input_time = edge.middle(start, header.input_fraction(task.input_edge))
    stop = max(input_time + window, start + edge.duration) if whole_edge else input_time + window
    # A flop's outputs share every run, so the key names the output measured.
    measured = [f"measure {task.output} {task.output_edge}"] if task.kind in SEQUENTIAL else []
    key = bench.key(commands + [f"window {stop:.6e}"] + measured)
    if bench.cache is not None:
        found = bench.cache.get(key)
        if found is not None:
            return found, True
    problem, rerun = None, False
    doublings = 0
    while doublings <= WINDOW_DOUBLINGS:
        # The input edge's knots are breakpoints, so the step limit only has to follow the output edge.
        tmax = max(SMALLEST_STEP, guess_slew / STEPS_PER_SLEW)
        try:
            vectors = bench.simulate(commands, stop, tmax, saved_vectors(task))
        except SpiceError as error:
            raise RunFailed(f"{task.label}, slew {edge.target * 1e12:.4g} ps, load {load * 1e15:.4g} fF: {error}")
        try:
            if task.kind in SEQUENTIAL:
                sequential.check_rail(vectors["time"], vectors[node(task.output)], task.corner.vdd,
                                      0 if task.output_edge == "rise" else 1, start, task.label)
            delay, slew = _measure(task, vectors, input_time)
        except NotCrossed as error:
            problem = error
            stop *= 2
            doublings += 1
            continue
        except ValueError as error:
            raise RunFailed(f"{task.label}, slew {edge.target * 1e12:.4g} ps, load {load * 1e15:.4g} fF: {error}")
        # A guess from a neighbour with a slower output can leave too few steps on this edge, so
        # such a run is repeated once with its own slew.
        if not rerun and tmax > STEP_SLACK * max(SMALLEST_STEP, slew / STEPS_PER_SLEW):
            guess_slew, rerun = slew, True
            continue
        inside = (vectors["time"] >= start) & (vectors["time"] <= start + edge.duration)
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
    """The first load at every slew (`first`) and the cross of one side state and input edge: the
    middle load at every slew (`column`) and the middle slew at every load (`row`). The lists share
    the points where they meet."""

    task: ArcTask
    column: list = None
    row: list = None
    first: list = None
    charge: float = None
    runs: int = 0
    hits: int = 0
    seconds: float = 0.0
    error: str = None

    @property
    def middle(self):
        return len(self.task.slews) // 2, len(self.task.loads) // 2

    def values(self, quantity):
        """The values that states merge on, in a fixed order: the first load at every slew, then the
        middle row after its first load. The light loads tell apart states whose inner nodes differ."""
        return [point[quantity] for point in self.first + self.row[1:]]

    def fill(self):
        """(delay, slew) tables filled from the cross."""
        middle_slew, middle_load = self.middle
        return tuple(tables.separable_fill([point[quantity] for point in self.column],
                                           [point[quantity] for point in self.row], middle_slew, middle_load)
                     for quantity in ("delay", "slew"))


@dataclass
class RowResult:
    task: ArcTask
    slew_index: int
    points: list = None
    ran: int = 0
    runs: int = 0
    hits: int = 0
    seconds: float = 0.0
    error: str = None


@dataclass
class FillCheck:
    """Direct runs at the fill's check points and the fill's error at each, as a share of the bound.

    `points` holds (CheckPoint, direct point, delay ratio, slew ratio, fill delay, fill slew) in the
    order run. The table corners run first and a miss among them ends the check.
    """

    task: ArcTask
    points: list = field(default_factory=list)
    filled: bool = False
    ran: int = 0
    runs: int = 0
    hits: int = 0
    seconds: float = 0.0
    error: str = None

    def grid_points(self):
        """{(slew index, load index): point} of the check points that lie on the grid."""
        return {check.cell: found for check, found, *_ in self.points if check.cell is not None}

    def worst(self, quantity):
        """(ratio, CheckPoint, fill value, direct value) of the greatest error of one quantity."""
        position = {"delay": 2, "slew": 3}[quantity]
        if not self.points:
            raise ValueError(f"{self.task.label}: the fill was checked at no point")
        check, found, *ratios = max(self.points, key=lambda entry: entry[position])
        return ratios[position - 2], check, ratios[position], found[quantity]


def _use_cell(bench, kit, task):
    fields = cell_deck_fields(kit, task.corner, task.cell, task.ports, task.inputs, task.outputs, task.three_state,
                              task.currents)
    template = sequential.TEMPLATE if task.kind in SEQUENTIAL else "cell.sp"
    bench.use(f"{task.corner.name}_{task.cell}", template, **fields)


def _up_window(previous, ratio):
    return ratio * (previous["delay"] + MARGIN_SLEWS * previous["slew"]) + 20e-12


def _down_window(previous):
    return previous["delay"] + MARGIN_SLEWS * previous["slew"] + 20e-12


def _row(bench, task, slew_index, known, counter):
    """Every load of one slew row, outward from the middle load; points in `known` are not run again.

    Going up, each window and step come from the lighter load before. Going down, the heavier load
    before bounds the window and its slew, scaled by the load ratio, guesses the step.
    """
    edge = task.edges[task.slews[slew_index]]
    middle = len(task.loads) // 2
    points = {middle: known[middle]}
    for load_index in range(middle + 1, len(task.loads)):
        previous = points[load_index - 1]
        if load_index not in known:
            ratio = task.loads[load_index] / task.loads[load_index - 1]
            found, hit = _point(bench, task, edge, task.loads[load_index], _up_window(previous, ratio),
                                previous["slew"], whole_edge=False)
            counter.hits += hit
            counter.ran += 1
            known = known | {load_index: found}
        points[load_index] = known[load_index]
    for load_index in range(middle - 1, -1, -1):
        previous = points[load_index + 1]
        if load_index not in known:
            ratio = task.loads[load_index] / task.loads[load_index + 1]
            found, hit = _point(bench, task, edge, task.loads[load_index], _down_window(previous),
                                ratio * previous["slew"], whole_edge=False)
            counter.hits += hit
            counter.ran += 1
            known = known | {load_index: found}
        points[load_index] = known[load_index]
    return [points[index] for index in range(len(task.loads))]


def run_probe(bench, kit, task):
    """The first load of every slew and the cross of one side state and input edge, all of them
    points of the full grid.

    The first load runs upward from the fastest slew, each window and step from the slew below, and
    its middle slew carries the pin charge. The middle row then runs up from its first load, and the
    middle column outward from the middle point.
    """
    clock = time.perf_counter()
    result = ProbeResult(task)
    _use_cell(bench, kit, task)
    start_runs = bench.runs
    middle_slew, middle_load = result.middle
    try:
        first, guess = [], FIRST_SLEW_GUESS
        for slew_index, target in enumerate(task.slews):
            window = FIRST_WINDOW
            if first:
                below = first[-1]
                window = max(FIRST_WINDOW, 2 * (below["delay"] + MARGIN_SLEWS * below["slew"]) + 0.5 * target)
            found, hit = _point(bench, task, task.edges[target], task.loads[0], window, guess,
                                whole_edge=(slew_index, 0) == tuple(task.charge_point))
            result.hits += hit
            first.append(found)
            guess = found["slew"]

        edge = task.edges[task.slews[middle_slew]]
        row = [first[middle_slew]]
        for load_index in range(1, len(task.loads)):
            previous = row[-1]
            ratio = task.loads[load_index] / task.loads[load_index - 1]
            found, hit = _point(bench, task, edge, task.loads[load_index], _up_window(previous, ratio),
                                previous["slew"], whole_edge=False)
            result.hits += hit
            row.append(found)

        column = {middle_slew: row[middle_load]}
        for slew_index in range(middle_slew + 1, len(task.slews)):
            previous, target = column[slew_index - 1], task.slews[slew_index]
            known = first[slew_index] if middle_load == 0 else None
            if known is None:
                window = max(FIRST_WINDOW, 2 * (previous["delay"] + MARGIN_SLEWS * previous["slew"]) + 0.5 * target)
                known, hit = _point(bench, task, task.edges[target], task.loads[middle_load], window,
                                    previous["slew"], whole_edge=False)
                result.hits += hit
            column[slew_index] = known
        for slew_index in range(middle_slew - 1, -1, -1):
            previous = column[slew_index + 1]
            known = first[slew_index] if middle_load == 0 else None
            if known is None:
                known, hit = _point(bench, task, task.edges[task.slews[slew_index]], task.loads[middle_load],
                                    _down_window(previous), DOWN_SLEW_SHARE * previous["slew"], whole_edge=False)
                result.hits += hit
            column[slew_index] = known
        result.first, result.row = first, row
        result.column = [column[index] for index in range(len(task.slews))]
        charge_slew, charge_load = task.charge_point
        result.charge = first[charge_slew]["charge"] if charge_load == 0 else None
    except RunFailed as error:
        result.error = str(error)
    result.runs = bench.runs - start_runs
    result.seconds = time.perf_counter() - clock
    return result


def _guessed_point(bench, task, target, load, delays, slews, smallest):
    """A direct run at one point, its window and step guessed from tables of the same arc."""
    delay = tables.bilinear(task.slews, task.loads, delays, target, load)
    slew = max(tables.bilinear(task.slews, task.loads, slews, target, load), smallest)
    return _point(bench, task, task.edges[target], load, max(FIRST_WINDOW, 1.5 * (delay + MARGIN_SLEWS * slew)
                                                                   + 20e-12), slew, whole_edge=False)


def run_fill_check(bench, kit, task, probe, points):
    """The fill from `probe` against direct runs at `points`, which start with the four table corners,
    and against the probe's first load at every slew, which the fill does not use either.

    Points that the probe ran are not run again. A miss among the corners ends the check, and so does
    one at the first load before any interior point is run, because the table falls back anyway.
    """
    clock = time.perf_counter()
    result = FillCheck(task)
    _use_cell(bench, kit, task)
    start_runs = bench.runs
    delays, slews = probe.fill()
    smallest = min(point["slew"] for point in probe.column + probe.row + probe.first)
    grid = tables.Grid(tuple(task.slews), tuple(task.loads))
    known = {(index, 0): point for index, point in enumerate(probe.first)}
    middle_slew, middle_load = probe.middle
    light = [tables.CheckPoint("first load", task.slews[index], task.loads[0], (index, 0))
             for index in range(len(task.slews))
             if index != middle_slew and middle_load != 0 and (index, 0) not in {point.cell for point in points}]
    order = [*points[:4], *light, *points[4:]]

    def missed():
        return any(max(entry[2:4]) > 1 for entry in result.points)

    try:
        for number, check in enumerate(order):
            if number in (4, 4 + len(light)) and missed():
                break
            found = known.get(check.cell)
            if found is None:
                found, hit = _guessed_point(bench, task, check.slew, check.load, delays, slews, smallest)
                result.hits += hit
                result.ran += 1
            delay_ratio, _, delay_fill, _ = tables.worst_unseen(grid, delays, [(check.slew, check.load, found["delay"])])
            slew_ratio, _, slew_fill, _ = tables.worst_unseen(grid, slews, [(check.slew, check.load, found["slew"])])
            result.points.append((check, found, delay_ratio, slew_ratio, delay_fill, slew_fill))
        result.filled = not missed() and len(result.points) == len(order)
    except RunFailed as error:
        result.error = str(error)
    result.runs = bench.runs - start_runs
    result.seconds = time.perf_counter() - clock
    return result


def run_row(bench, kit, task, slew_index, known):
    """One slew row of the full grid from the points {load index: point} that are already run."""
    clock = time.perf_counter()
    result = RowResult(task, slew_index)
    _use_cell(bench, kit, task)
    start_runs = bench.runs
    try:
        result.points = _row(bench, task, slew_index, known, result)
    except RunFailed as error:
        result.error = str(error)
    result.runs = bench.runs - start_runs
    result.seconds = time.perf_counter() - clock
    return result


def row_starts(probe, check=None):
    """{slew index: {load index: point}} already run in each row off the middle one: the probe's first
    load and middle column and, after a fill check, its grid points."""
    middle_slew, middle_load = probe.middle
    starts = {index: {0: probe.first[index], middle_load: point} for index, point in enumerate(probe.column)
              if index != middle_slew}
    if check is not None:
        for (slew_index, load_index), point in check.grid_points().items():
            if slew_index != middle_slew:
                starts[slew_index][load_index] = point
    return starts


def full_tables(probe, rows):
    """(delay, slew) tables from a probe's middle row and the other rows {slew index: points}."""
    middle_slew = probe.middle[0]
    delays, slews = [], []
    for slew_index in range(len(probe.task.slews)):
        points = probe.row if slew_index == middle_slew else rows[slew_index]
        delays.append([point["delay"] for point in points])
        slews.append([point["slew"] for point in points])
    return delays, slews


def run_points(bench, kit, task, points, delays, slews):
    """[(slew, load, delay, transition)] at [(slew, load)], each window and step guessed from the tables."""
    clock = time.perf_counter()
    result = ArcResult(task)
    _use_cell(bench, kit, task)
    start_runs = bench.runs
    smallest = min(min(row) for row in slews)
    try:
        for target, load in points:
            found, hit = _guessed_point(bench, task, target, load, delays, slews, max(smallest, SMALLEST_STEP))
            result.hits += hit
            result.unseen.append((target, load, found["delay"], found["slew"]))
    except RunFailed as error:
        result.error = str(error)
    result.runs = bench.runs - start_runs
    result.seconds = time.perf_counter() - clock
    return result


def run_unseen(bench, kit, task, delays, slews):
    """The task's unseen points against the given tables."""
    return run_points(bench, kit, task, task.unseen, delays, slews)


def combine(task, probe, parts, unseen, delays=None, slews=None):
    """One side state and input edge as an ArcResult. A state that shares another's grid passes its tables."""
    result = ArcResult(task, delays, slews, list(unseen.unseen) if unseen is not None else [], probe.charge)
    for part in [probe, *parts, unseen]:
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
    rows = {index: run_row(bench, kit, task, index, known) for index, known in row_starts(probe).items()}
    failed = [row for row in rows.values() if row.error]
    if failed:
        return combine(task, probe, failed, None)
    delays, slews = full_tables(probe, {index: row.points for index, row in rows.items()})
    unseen = run_unseen(bench, kit, task, delays, slews)
    return combine(task, probe, list(rows.values()), unseen, delays, slews)
