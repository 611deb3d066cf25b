"""One arc's sweep in a worker: every grid point, the unseen points and the pin charge."""

import time
from dataclasses import dataclass, field

import numpy as np

from ..spice.bench import cell_deck_fields, pwl_command
from ..spice.decks import node
from ..spice.session import SpiceError
from .measure import NotCrossed, charge, output_edge
from .tables import bilinear

START = 20e-12
WINDOW_DOUBLINGS = 4
FIRST_WINDOW = 200e-12
MARGIN_SLEWS = 3
STEPS_PER_SLEW = 25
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

    @property
    def output_edge(self):
        follows = self.sense == "positive_unate"
        return self.input_edge if follows else ("fall" if self.input_edge == "rise" else "rise")

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.cell} {self.pin}({self.input_edge}) -> {self.output} [{side or 'no side pins'}] at {self.corner.name}"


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


def _commands(task, edge, load):
    vdd = task.corner.vdd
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
    return lines


def _point(bench, task, edge, load, window, guess_slew):
    """Delay, slew and pin charge at one point; the window doubles until the output completes its edge."""
    header, vdd = task.header, task.corner.vdd
    commands = _commands(task, edge, load)
    input_time = edge.middle(START, header.input_fraction(task.input_edge))
    output_rising = task.output_edge == "rise"
    stop = max(input_time + window, START + edge.duration)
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
            vectors = bench.simulate(commands, stop, tmax, [node(task.output), f"v{node(task.pin)}#branch"])
        except SpiceError as error:
            raise RunFailed(f"{task.label}, slew {edge.target * 1e12:.4g} ps, load {load * 1e15:.4g} fF: {error}")
        try:
            delay, slew = output_edge(vectors["time"], vectors[node(task.output)], vdd, output_rising, input_time, header)
        except NotCrossed as error:
            problem = error
            stop *= 2
            continue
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


def run_arc(bench, kit, task):
    clock = time.perf_counter()
    result = ArcResult(task)
    fields = cell_deck_fields(kit, task.corner, task.cell, task.ports, task.inputs, task.outputs)
    bench.use(f"{task.corner.name}_{task.cell}", "cell.sp", **fields)
    start_runs = bench.runs
    try:
        delays, slews = [], []
        # The output slew at the first load only grows with the input slew, so each row starts
        # from the row below it.
        first_guess = FIRST_SLEW_GUESS
        for slew_index, target in enumerate(task.slews):
            edge = task.edges[target]
            row_delay, row_slew = [], []
            previous = None
            for load_index, load in enumerate(task.loads):
                if previous is None:
                    window, guess = FIRST_WINDOW, first_guess
                else:
                    ratio = load / task.loads[load_index - 1]
                    window, guess = ratio * (previous["delay"] + MARGIN_SLEWS * previous["slew"]) + 20e-12, previous["slew"]
                found, hit = _point(bench, task, edge, load, window, guess)
                result.hits += hit
                if (slew_index, load_index) == task.charge_point:
                    result.charge = found["charge"]
                row_delay.append(found["delay"])
                row_slew.append(found["slew"])
                if previous is None:
                    first_guess = found["slew"]
                previous = found
            delays.append(row_delay)
            slews.append(row_slew)
        result.delay, result.slew = delays, slews

        for target, load in task.unseen:
            edge = task.edges[target]
            delay = bilinear(task.slews, task.loads, delays, target, load)
            slew = bilinear(task.slews, task.loads, slews, target, load)
            found, hit = _point(bench, task, edge, load, 1.5 * (delay + MARGIN_SLEWS * slew) + 20e-12, slew)
            result.hits += hit
            result.unseen.append((target, load, found["delay"], found["slew"]))
    except RunFailed as error:
        result.error = str(error)
    result.runs = bench.runs - start_runs
    result.seconds = time.perf_counter() - clock
    return result
