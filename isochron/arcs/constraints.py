"""Setup and hold of a flop: signed offsets, a checked bracket, then bisection with a fixed count."""

import math
import time
from dataclasses import dataclass, field

import numpy as np

from .. import kit as kit_module
from ..spice.bench import cell_deck_fields, pwl_command
from ..spice.decks import node
from ..spice.session import SpiceError
from . import sequential, tables
from .cellrun import RunFailed

SETUP = "setup_rising"
HOLD = "hold_rising"
KINDS = (SETUP, HOLD)
# Bisection stops at this width, so every search of one bracket takes the same count of runs
RESOLUTION = 0.5e-12
# A clock-to-output delay more than this share above its value far from the edge fails
DEGRADATION = 0.10
# Room for the clock-to-output delay on each side of the bracket, above the two edges' durations
DELAY_ROOM = 0.5e-9
# The run goes on this long after the last input edge, so a late output or a lost value shows
WINDOW = 1e-9
# A cap on the step in the quiet stretches; ngspice's own control resolves the output's edge
STEP = 50e-12
# A constraint table starts on these positions of the cell's slew index in both axes
GRID_POINTS = (0, 3, 6, 9)
# Search slews between two neighbours of the cell's slew index, at equal ratios
PARTS = 8
# Only an interval this many search slews wide is split, so that both halves keep a centre
SPLIT_WIDTH = 4
# Rounds in which a table whose unseen point missed gains that point's slews
ROUNDS = 6
# A grid point searched near the last round's table value first tries this many bounds either side
NEAR_BOUNDS = 2
# A centre is searched within the values that meet its bound, to this share of their span
CENTRE_STEPS = 8
UNSEEN_FRACTION = 0.05
UNSEEN_FLOOR = 2e-12


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Found:
    value: float
    failing: float
    runs: int


def degraded(delay, reference, limit=DEGRADATION):
    """True when a clock-to-output delay lies more than `limit` above its value far from the edge."""
    for label, value in (("delay", delay), ("reference delay", reference)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SearchError(f"the {label} {value!r} is not a number")
    if not reference > 0:
        raise SearchError(f"the reference delay {reference!r} s is not positive")
    return delay > (1 + limit) * reference


def bisections(width, resolution=RESOLUTION):
    """Halvings that bring a bracket of `width` down to `resolution`."""
    if not (math.isfinite(width) and width > 0):
        raise SearchError(f"a bracket of width {width!r} s cannot be searched")
    return max(0, math.ceil(math.log2(width / resolution)))


def search(probe, passing, failing, what, resolution=RESOLUTION):
    """The boundary between an offset where probe passes and one where it fails.

    Offsets are signed and may lie on either side of the clock edge. Both ends run first and must
    pass and fail as named. The bisection then takes a count of runs fixed by the bracket, and the
    passing end of the last interval is returned, so a written constraint is one at which the cell
    worked."""
    if passing == failing:
        raise SearchError(f"{what}: the bracket {passing * 1e12:.2f} ps has no width")
    first, second = bool(probe(passing)), bool(probe(failing))
    if not first or second:
        raise SearchError(f"{what}: the bracket from {passing * 1e12:.2f} ps to {failing * 1e12:.2f} ps does not hold "
                          f"a pass and a fail (the cell {'works' if first else 'fails'} at the first end and "
                          f"{'works' if second else 'fails'} at the second)")
    count = bisections(abs(failing - passing), resolution)
    for _ in range(count):
        middle = (passing + failing) / 2
        if probe(middle):
            passing = middle
        else:
            failing = middle
    if abs(failing - passing) > resolution * (1 + 1e-9):
        raise SearchError(f"{what}: {count} bisections left {abs(failing - passing) * 1e12:.3f} ps, wider than "
                          f"{resolution * 1e12:g} ps")
    return Found(passing, failing, count + 2)


def judge(times, volts, vdd, captured, clock_time, where):
    """(reached, delay) of the state output in one run: whether it crossed 50 % toward the captured
    value after the clock's 50 % time and then stayed within RAIL_SHARE of that rail to the end, and
    the delay of that crossing. A run that never crosses has no delay."""
    times, volts = np.asarray(times, float), np.asarray(volts, float)
    if len(times) < 2 or not np.all(np.isfinite(volts)):
        raise ValueError(f"{where}: no usable output vector")
    share = volts / vdd if captured else 1 - volts / vdd
    after = times >= clock_time
    if not np.any(after):
        raise ValueError(f"{where}: the run ends before the clock edge")
    first = int(np.argmax(after))
    crossed = np.nonzero((share[first:-1] < 0.5) & (share[first + 1:] >= 0.5))[0]
    if len(crossed) == 0:
        return False, None
    index = first + int(crossed[0])
    fraction = (0.5 - share[index]) / (share[index + 1] - share[index])
    delay = float(times[index] + fraction * (times[index + 1] - times[index]) - clock_time)
    near = np.nonzero(share[index:] >= 1 - sequential.RAIL_SHARE)[0]
    if len(near) == 0:
        return False, delay
    kept = bool(np.all(share[index + int(near[0]):] >= 1 - sequential.RAIL_SHARE))
    return kept, delay


@dataclass
class ConstraintTask:
    corner: object
    cell: str
    ports: list
    inputs: list
    outputs: list
    kind: str
    pin: str
    related: str
    edge: str
    pin_slew: float
    related_slew: float
    load: float
    edges: dict
    header: object
    roles: object
    preamble: object
    output: str
    unseen: bool = False
    estimate: float = None

    @property
    def label(self):
        point = "unseen point" if self.unseen else "grid point"
        return (f"{self.cell} {self.pin}({self.edge}) {self.kind} against {self.related}, {self.pin} slew "
                f"{self.pin_slew * 1e12:.4g} ps, {self.related} slew {self.related_slew * 1e12:.4g} ps ({point}) "
                f"at {self.corner.name}")

    @property
    def captured(self):
        """The value that the clock edge must capture: the new one for setup, the old one for hold."""
        rising = self.edge == "rise"
        return int(rising) if self.kind == SETUP else int(not rising)


@dataclass
class ConstraintResult:
    task: ConstraintTask
    value: float = None
    failing: float = None
    reference: float = None
    runs: int = 0
    hits: int = 0
    seconds: float = 0.0
    error: str = None


def bracket(task):
    """(passing, failing) offsets: both edges and the delay room either way of the clock."""
    far = task.edges[task.edge][task.pin_slew].duration + task.edges["rise"][task.related_slew].duration + DELAY_ROOM
    return far, -far


class Runs:
    """The runs of one search in a worker's bench, each judged against the passing end's delay.

    The clock edge of each run comes as early as the preamble and that run's data edge allow, so a
    run near the edge is short. Between the preamble and the measured edges the flop is at rest."""

    def __init__(self, bench, task):
        self.bench, self.task = bench, task
        self.reference = None
        self.runs = self.hits = 0
        self.seen = {}
        self.vdd = task.corner.vdd
        self.data_edge = task.edges[task.edge][task.pin_slew]
        self.clock_edge = task.edges["rise"][task.related_slew]
        self.data_middle = self.data_edge.middle(0.0, task.header.input_fraction(task.edge))
        self.clock_middle = self.clock_edge.middle(0.0, task.header.input_fraction("rise"))
        # Setup room of a hold run: the captured value is in place this long before the clock
        self.room = self.clock_edge.duration + DELAY_ROOM

    def commands(self, offset):
        """(commands, stop, clock time) of one run at a signed offset."""
        task, roles, preamble, vdd = self.task, self.task.roles, self.task.preamble, self.vdd
        captured = task.captured
        loaded = 1 - captured
        ready = preamble.data + 2 * preamble.edge
        if task.kind == SETUP:
            # The data's 50 % point lies `offset` before the clock's.
            lead = offset + self.data_middle
        else:
            # The data's 50 % point lies `offset` after the clock's. The captured value arrives with
            # a fast edge and rests for at least `room`, both before the clock and before the data
            # edge leaves it, so that a slow data edge near the clock still finds it settled.
            lead = self.room + max(0.0, -offset + self.data_middle + 2 * preamble.edge)
        clock_time = max(preamble.start(task.load) + self.clock_middle, ready + lead)
        clock_start = clock_time - self.clock_middle
        points = sequential.preamble_points(roles, preamble, vdd, loaded, loaded)
        times, volts = self.clock_edge.pwl(clock_start, vdd)
        points[roles.clock] = points[roles.clock] + list(zip(times, volts))
        data = points[roles.data]
        if task.kind == SETUP:
            start = clock_time - offset - self.data_middle
        else:
            start = clock_time + offset - self.data_middle
            move = clock_time - lead
            data += [(move, loaded * vdd), (move + preamble.edge, captured * vdd)]
        times, volts = self.data_edge.pwl(start, vdd)
        if data[-1][0] >= times[0]:
            raise RunFailed(f"{task.label}: at {offset * 1e12:.2f} ps the data edge would start at "
                            f"{times[0] * 1e9:.4g} ns, before the preamble or the captured value is in place")
        data += list(zip(times, volts))
        points[roles.data] = data
        stop = max(clock_start + self.clock_edge.duration, times[-1]) + WINDOW
        lines = [pwl_command(f"v{node(pin)}", [time for time, _ in found], [level for _, level in found])
                 for pin, found in points.items()]
        lines += [f"alter cload_{node(output)} = {task.load:.6e}" for output in task.outputs]
        return lines, stop, clock_time

    def run(self, offset):
        """(reached, delay) at one offset, from this search's own runs or the cache where they hold it."""
        if offset in self.seen:
            return self.seen[offset]
        self.seen[offset] = self._run(offset)
        return self.seen[offset]

    def _run(self, offset):
        task = self.task
        lines, stop, clock_time = self.commands(offset)
        key = self.bench.key(lines + [f"constraint window {stop:.6e}", f"judge {task.output} {task.captured}"])
        if self.bench.cache is not None:
            found = self.bench.cache.get(key)
            if found is not None:
                self.hits += 1
                return found["reached"], found["delay"]
        try:
            vectors = self.bench.simulate(lines, stop, STEP, [node(task.output)])
        except SpiceError as error:
            raise RunFailed(f"{task.label}, offset {offset * 1e12:.2f} ps: {error}") from None
        self.runs += 1
        where = f"{task.label}, offset {offset * 1e12:.2f} ps"
        try:
            sequential.check_rail(vectors["time"], vectors[node(task.output)], self.vdd, 1 - task.captured,
                                  clock_time - self.clock_middle, where)
            reached, delay = judge(vectors["time"], vectors[node(task.output)], self.vdd, task.captured,
                                   clock_time, where)
        except ValueError as error:
            raise RunFailed(str(error)) from None
        if self.bench.cache is not None:
            self.bench.cache.put(key, {"reached": reached, "delay": delay})
        return reached, delay

    def passes(self, offset):
        reached, delay = self.run(offset)
        if self.reference is None:
            if not reached:
                return False
            self.reference = delay
            return True
        return reached and not degraded(delay, self.reference)


def within_bound(value):
    """(high, low): the span of direct values that lie within 5 % or 2 ps of a table's `value`, 1 fs
    inside its ends so that a search result in it never reads past the bound by rounding."""
    if value >= 0:
        low, high = min(value - UNSEEN_FLOOR, value / (1 + UNSEEN_FRACTION)), \
            max(value + UNSEEN_FLOOR, value / (1 - UNSEEN_FRACTION))
    else:
        low, high = min(value - UNSEEN_FLOOR, value / (1 - UNSEEN_FRACTION)), \
            max(value + UNSEEN_FLOOR, value / (1 + UNSEEN_FRACTION))
    return high - 1e-15, low + 1e-15


def near_bracket(task, passing, failing):
    """(passing, failing, resolution) of a search near the task's estimate, inside the full bracket.
    A centre is searched over the values that meet its bound, to CENTRE_STEPS of their span, so one
    that holds a pass and a fail meets the bound. A grid point is searched NEAR_BOUNDS bounds either
    side of its estimate, to RESOLUTION."""
    if task.unseen:
        high, low = within_bound(task.estimate)
        resolution = (high - low) / CENTRE_STEPS
    else:
        margin = NEAR_BOUNDS * max(UNSEEN_FRACTION * abs(task.estimate), UNSEEN_FLOOR)
        high, low, resolution = task.estimate + margin, task.estimate - margin, RESOLUTION
    return min(high, passing), max(low, failing), resolution


def search_task(probe, passing, failing, task):
    """The search of one task between the full bracket's ends.

    A task with an estimate is first searched near it. The full bracket's passing end still runs
    first and gives the reference delay, so both searches judge their runs alike, and a near bracket
    without a pass and a fail falls back to the full one, to RESOLUTION."""
    if task.estimate is None:
        return search(probe, passing, failing, task.label)
    if not probe(passing):
        raise SearchError(f"{task.label}: the cell fails at the bracket's passing end {passing * 1e12:.2f} ps")
    near_passing, near_failing, resolution = near_bracket(task, passing, failing)
    try:
        return search(probe, near_passing, near_failing, task.label, resolution)
    except SearchError:
        return search(probe, passing, failing, task.label)


def run_constraint(bench, kit, task):
    """One signed search of a setup or hold value."""
    clock = time.perf_counter()
    result = ConstraintResult(task)
    fields = cell_deck_fields(kit, task.corner, task.cell, task.ports, task.inputs, task.outputs)
    bench.use(f"{task.corner.name}_{task.cell}", sequential.TEMPLATE, **fields)
    runs = Runs(bench, task)
    try:
        passing, failing = bracket(task)
        found = search_task(runs.passes, passing, failing, task)
        result.value, result.failing, result.reference = found.value, found.failing, runs.reference
    except (SearchError, RunFailed) as error:
        result.error = str(error)
    result.runs, result.hits = runs.runs, runs.hits
    result.seconds = time.perf_counter() - clock
    return result


@dataclass
class FlopPlan:
    """What every search of one flop at one corner shares."""
    corner: object
    cell: str
    ports: list
    inputs: list
    outputs: list
    slews: tuple
    load: float
    edges: dict
    header: object
    roles: object
    preamble: object
    output: str


def search_slews(slews, parts=PARTS):
    """The slews that a constraint table may stand on: the cell's slew index and `parts` - 1 slews
    at equal ratios between each pair of neighbours, to five figures. The cell's own slews take the
    positions that are multiples of `parts`."""
    slews = [float(value) for value in slews]
    if len(slews) < 2 or any(not (later > earlier > 0) for earlier, later in zip(slews, slews[1:])):
        raise sequential.SequentialError(f"the slew index {slews} is not positive and rising")
    found = [slews[0]]
    for earlier, later in zip(slews, slews[1:]):
        found += [float(f"{earlier * (later / earlier) ** (step / parts):.5g}") for step in range(1, parts)]
        found.append(later)
    return tuple(found)


def start_positions(points=GRID_POINTS, parts=PARTS):
    """The positions of GRID_POINTS of the cell's slew index among the search slews."""
    return tuple(parts * point for point in points)


def flop_plan(kit, corner, name, grid, edges, header, roles, preamble, ports, inputs, outputs):
    """Searches run at the second point of the load index, over the cell's own slew index and the
    means between its neighbours."""
    return FlopPlan(corner, name, ports, inputs, outputs, search_slews(grid.slews), grid.loads[1], edges, header,
                    roles, preamble, _state_output(kit, name, roles))


def _state_output(kit, name, roles):
    for pin, info in kit_module.cell_logic(kit, name).items():
        if info["direction"] == "output" and info["function"] == roles.state:
            return pin
    raise sequential.SequentialError(f"{name}: no output carries the state {roles.state}")


def centre(low, high):
    """The position nearest the middle of an interval of the search slews. Of two equally near, the
    one on the coarser level of the search slews, then the lower."""
    inside = range(low + 1, high)
    if not inside:
        raise ValueError(f"the interval from position {low} to {high} of the search slews holds no centre")
    # the lowest set bit of a position is larger on a coarser level
    return min(inside, key=lambda position: (abs(2 * position - low - high), -(position & -position), position))


def grid_cells(rows, columns):
    """Every cell of a table on the positions `rows` by `columns` of the search slews, as
    (row interval, column interval, centre)."""
    return [((low, high), (left, right), (centre(low, high), centre(left, right)))
            for low, high in zip(rows, rows[1:]) for left, right in zip(columns, columns[1:])]


def split(rows, columns, missed, width=SPLIT_WIDTH):
    """The rows and columns of a table after each missed cell gains its centre, in every axis where
    the cell is at least `width` search slews wide."""
    rows, columns = set(rows), set(columns)
    for (low, high), (left, right), (row, column) in missed:
        if high - low >= width:
            rows.add(row)
        if right - left >= width:
            columns.add(column)
    return tuple(sorted(rows)), tuple(sorted(columns))


def point_task(plan, kind, edge, row, column, unseen, table=None):
    """The search of one point, near the table's value there where a table is given."""
    pin_slew, related_slew = plan.slews[row], plan.slews[column]
    estimate = None
    if table is not None:
        estimate = tables.bilinear(table.pin_slews, table.related_slews, table.values, pin_slew, related_slew)
    return ConstraintTask(plan.corner, plan.cell, plan.ports, plan.inputs, plan.outputs, kind, plan.roles.data,
                          plan.roles.clock, edge, pin_slew, related_slew, plan.load, plan.edges,
                          plan.header, plan.roles, plan.preamble, plan.output, unseen, estimate)


def task_key(task):
    return task.kind, task.edge, task.pin_slew, task.related_slew


@dataclass
class ConstraintTable:
    kind: str
    edge: str
    pin_slews: tuple
    related_slews: tuple
    values: list
    unseen: list = field(default_factory=list)


def unseen_row(table, result):
    """One unseen point against the table's bilinear value: within 5 % or 2 ps of the direct search."""
    task = result.task
    value = tables.bilinear(table.pin_slews, table.related_slews, table.values, task.pin_slew, task.related_slew)
    bound = max(UNSEEN_FRACTION * abs(result.value), UNSEEN_FLOOR)
    return {"table": f"{task.cell}/{task.related}->{task.pin}/{task.kind}/{task.edge}_constraint",
            "pin_slew": task.pin_slew, "related_slew": task.related_slew, "table_value": value,
            "direct": result.value, "error": value - result.value, "bound": bound,
            "ratio": abs(value - result.value) / bound}


@dataclass
class Searched:
    """A flop's constraint tables after every round, the searches run and the first error."""
    tables: dict = field(default_factory=dict)
    results: list = field(default_factory=list)
    rounds: list = field(default_factory=list)
    error: str = None


def search_tables(plan, run, rounds=ROUNDS):
    """Setup and hold tables of one flop, starting on GRID_POINTS of its slew index and checked at
    the centre of every grid cell. A cell whose centre misses gains that centre's slews, for at most
    `rounds` rounds; positions are among the search slews of `plan.slews`. A point between the
    points of the last round's table is searched near its value there. `run` maps a list of
    ConstraintTasks to their ConstraintResults, in order."""
    start = start_positions()
    indices = {kind: (start, start) for kind in KINDS}
    done, found, last = {}, Searched(), {}

    def searched(wanted):
        new = [task for task in wanted if task_key(task) not in done]
        for task, result in zip(new, run(new)):
            done[task_key(task)] = result
            found.results.append(result)
        failed = [done[task_key(task)] for task in wanted if done[task_key(task)].error]
        if failed:
            found.error = failed[0].error
        return len(new)

    for number in range(rounds + 1):
        count = searched([point_task(plan, kind, edge, row, column, False, last.get((kind, edge)))
                          for kind, (rows, columns) in indices.items() for edge in ("rise", "fall")
                          for row in rows for column in columns])
        if found.error:
            return found
        tables_now = {}
        for kind, (rows, columns) in indices.items():
            for edge in ("rise", "fall"):
                pin_slews = tuple(plan.slews[row] for row in rows)
                related_slews = tuple(plan.slews[column] for column in columns)
                values = [[done[(kind, edge, pin, related)].value for related in related_slews] for pin in pin_slews]
                tables_now[(kind, edge)] = ConstraintTable(kind, edge, pin_slews, related_slews, values)
        count += searched([point_task(plan, kind, edge, row, column, True, tables_now[(kind, edge)])
                           for kind, (rows, columns) in indices.items() for edge in ("rise", "fall")
                           for _, _, (row, column) in grid_cells(rows, columns)])
        if found.error:
            return found
        missed = {}
        for (kind, edge), table in tables_now.items():
            for cell in grid_cells(*indices[kind]):
                row, column = cell[2]
                entry = unseen_row(table, done[(kind, edge, plan.slews[row], plan.slews[column])])
                table.unseen.append(entry)
                if entry["ratio"] > 1:
                    missed.setdefault(kind, set()).add(cell)
        found.tables, last = tables_now, tables_now
        found.rounds.append({"round": number, "searches": count,
                             "indices": {kind: [list(rows), list(columns)] for kind, (rows, columns) in indices.items()},
                             "missed": {kind: sorted(cell[2] for cell in cells) for kind, cells in missed.items()}})
        grown = {kind: split(*indices[kind], cells) for kind, cells in missed.items()}
        if number == rounds or all(grown[kind] == indices[kind] for kind in grown):
            return found
        indices.update(grown)
    return found
