"""The ring oscillator: its stages, OpenSTA's period of the cut ring and ngspice's of the closed one."""

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..arcs.logic import Function
from ..arcs.measure import crossings
from ..kit import KitError, cell_group, cell_logic, subckt_ports
from ..liberty.reader import text
from ..paths.library import PathError, pin_ranges
from ..paths.netlist import EDGES, Arc, TimedPath, other_edge
from ..paths.sta import time_one
from ..spice.decks import node
from ..spice.session import SpiceError
from ..wires.check import SEGMENTS
from ..wires.detail import segment_lines
from ..wires.pi import make_wire

LAYER = "Metal2"
ROUTES = ("pi", "spef")
CUT = "sload"

# OpenSTA: the cut's input slew is iterated until it equals the slew that comes round
SLEW_GUESS = 30e-12
SLEW_PASSES = 3
SLEW_MATCH = 0.01

# ngspice: the closed ring is kicked from alternating rails and run for PERIODS; the period is the
# mean of the last AVERAGED
PERIODS = 15
AVERAGED = 10
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16 trtol=1"
STEPS_PER_STAGE = 20
WINDOW_DOUBLINGS = 3
# The first window from OpenSTA's period: this share more
WINDOW_MARGIN = 1.3

RING_BOUND = 0.10


class RingError(RuntimeError):
    pass


@dataclass
class SpiceRing:
    period: float
    periods: list
    stages: dict      # {(stage index, output edge): delay}
    window: float
    runs: int
    seconds: float
    vectors: dict = None   # the last run's waveforms, which the stages from the operating point replay


@dataclass
class StaRing:
    route: str
    period: float
    loops: dict       # {start edge: loop delay}
    stages: dict      # {(stage index, output edge): delay}
    slews: dict       # input slews of the last pass
    passes: int
    seconds: float = 0.0


# Stages

def ring_arcs(kit, ring, library=None):
    """One Arc a stage of the ring, each checked to invert under its tied pins by the library's function."""
    source = library or kit.typ_liberty
    found = []
    for index, (cell, pin, tied) in enumerate(ring.stages, 1):
        where = f"ring {ring.name}, stage {index} ({cell})"
        try:
            logic = cell_logic(kit, cell)
            group = cell_group(source, cell)
        except KitError as error:
            raise RingError(f"{where}: {error}") from None
        inputs = tuple(name for name, info in logic.items() if info["direction"] == "input")
        outputs = tuple(name for name, info in logic.items() if info["direction"] == "output")
        if set(tied) | {pin} != set(inputs) or len(outputs) != 1:
            raise RingError(f"{where}: pin {pin} with {', '.join(tied) or 'no pin'} tied does not cover the "
                            f"inputs {', '.join(inputs)}")
        functions = {text(entry.args[0]): text(entry.get("function")) for entry in group.get_groups("pin")}
        function = Function.parse(functions.get(outputs[0]) or "")
        side = tuple((name, tied[name]) for name in inputs if name != pin)
        low, high = function(dict(side) | {pin: 0}), function(dict(side) | {pin: 1})
        if not (low == 1 and high == 0):
            raise RingError(f"{where}: {pin}->{outputs[0]} does not invert with "
                            f"{' '.join(f'{name}={level}' for name, level in side)} in {Path(source).name}")
        found.append(Arc(cell, pin, outputs[0], None, side, "negative_unate", inputs, outputs))
    return found


def stage_names(ring):
    return [f"{cell} {pin}" + (f" ({' '.join(f'{name}={level}' for name, level in tied.items())})" if tied else "")
            for cell, pin, tied in ring.stages]


def pin_capacitances(library, arcs):
    """({(cell, input pin): (rise, fall)}, {(cell, input pin): {"min": (rise, fall), "max": (rise, fall)}})
    of the ring's driven pins, read from the library's cell groups in pF."""
    found, ranges = {}, {}
    for arc in arcs:
        if (arc.cell, arc.pin) in found:
            continue
        try:
            group = cell_group(library, arc.cell)
        except KitError as error:
            raise RingError(str(error)) from None
        pins = {text(entry.args[0]): entry for entry in group.get_groups("pin")}
        values = []
        for name in ("rise_capacitance", "fall_capacitance"):
            value = pins[arc.pin].get(name) if arc.pin in pins else None
            value = value if value is not None else (pins[arc.pin].get("capacitance") if arc.pin in pins else None)
            if value is None:
                raise RingError(f"{library}: {arc.cell} pin {arc.pin} has no {name}")
            values.append(float(value) * 1e-12)
        found[(arc.cell, arc.pin)] = tuple(values)
        try:
            ends = pin_ranges(pins[arc.pin], 1e-12, f"{library}: {arc.cell} pin {arc.pin}")
        except PathError as error:
            raise RingError(str(error)) from None
        if ends:
            ranges[(arc.cell, arc.pin)] = ends
    return found, ranges


def wire_length(model):
    """The wire-load model's fanout-1 length in um."""
    from ..wires.wireload import read_model
    _, lengths, _ = read_model(model)
    if 1 not in lengths:
        raise RingError(f"{model}: no fanout_length of fanout 1")
    return lengths[1]


def ring_path(arcs, layers, length, route):
    """The ring cut at the first stage's input as a timed path: every stage drives LENGTH of LAYER,
    and the last wire drives a copy of the first stage, which the path ends on."""
    wires = tuple((index, make_wire(layers[LAYER], length)) for index in range(1, len(arcs) + 1))
    return TimedPath(f"ring_{route}", tuple(arcs), arcs[0], 1, (0.0,) * len(arcs), EDGES, wires, route)


# OpenSTA

def _sta_pass(library, path, found, folder, slews, analysis):
    folder.mkdir(parents=True, exist_ok=True)
    return time_one(library, path, found, folder, slews, f"ring {path.name} ({Path(library).name})",
                    endpoint=f"{CUT}/{path.tail.pin}", wanted=(analysis,))


def stage_delays(path, timed, analysis="max"):
    """{(stage index, output edge): delay} of the cut ring. A stage's delay runs from the previous
    stage's output, so it holds the wire in front of it; the first stage's holds the last wire, read
    in the run where that wire carries the edge opposite to the stage's output."""
    found = {}
    for start in path.starts:
        edges = path.edges(start)
        arrivals = timed.arrivals[(analysis, start)]
        for index in range(1, len(path.stages) + 1):
            found[(index, edges[index])] = arrivals[index] - arrivals[index - 1]
    for start in path.starts:
        edges = path.edges(start)
        last = timed.arrivals[(analysis, start)][-1]
        wire = timed.ends[(analysis, start)][0] - last
        found[(1, other_edge(edges[-1]))] += wire
    return found


def sta_ring(library, path, found, folder, analysis="max"):
    """The cut ring in OpenSTA in one analysis, with the input slews iterated to the slews that come round."""
    clock = time.perf_counter()
    slews = {edge: SLEW_GUESS for edge in EDGES}
    for number in range(1, SLEW_PASSES + 1):
        timed = _sta_pass(library, path, found, Path(folder) / f"pass{number}", slews, analysis)
        # 11 inversions: the cut's edge is the opposite of the start's, so each start edge takes its
        # slew from the other start's run.
        came = {other_edge(start): timed.ends[(analysis, start)][1] for start in path.starts}
        if all(abs(came[edge] - slews[edge]) <= SLEW_MATCH * slews[edge] for edge in EDGES):
            loops = {start: timed.ends[(analysis, start)][0] for start in path.starts}
            return StaRing(path.route, sum(loops.values()), loops, stage_delays(path, timed, analysis), slews,
                           number, time.perf_counter() - clock)
        slews = came
    raise RingError(f"{path.name} at {Path(library).name}: the input slews did not settle within "
                    f"{100 * SLEW_MATCH:g} % in {SLEW_PASSES} passes (last {', '.join(f'{edge} {came[edge] * 1e12:.2f} ps' for edge in EDGES)})")


# ngspice

def stage_instance(kit, stage, input_net, output_net, name):
    """The subcircuit line of one stage: its switching pin on input_net, its output on output_net and its
    tied pins on the rails."""
    nets = {stage.pin.upper(): input_net, stage.output.upper(): output_net}
    nets |= {pin.upper(): "vdd" if level else "vss" for pin, level in stage.side}
    ports = []
    for port in subckt_ports(kit, stage.cell):
        if port.upper() in ("VDD", "VSS"):
            ports.append(port.lower())
        elif port.upper() in nets:
            ports.append(node(nets[port.upper()]))
        else:
            raise RingError(f"ring instance x{name}: {stage.cell} port {port} is left unconnected")
    return f"x{name} {' '.join(ports)} {stage.cell}"


def ring_netlist(kit, path):
    """The closed ring: stage k reads the far end of the wire of stage k - 1, the first stage the last's."""
    count = len(path.stages)
    lines = []
    for index, stage in enumerate(path.stages, 1):
        source = count if index == 1 else index - 1
        lines.append(stage_instance(kit, stage, f"n{source}_far", f"n{index}", f"s{index}"))
    for index, wire in path.wires:
        lines += segment_lines(f"wire{index}", f"n{index}", f"n{index}_far", wire, SEGMENTS)
    return "\n".join(lines)


def kick(count, vdd):
    """.ic lines: stage outputs at alternating rails, which an odd ring cannot hold."""
    return "\n".join(f".ic v(n{index})={0.0 if index % 2 else vdd:g}" for index in range(1, count + 1))


def period_of(times, volts, vdd, threshold, periods=PERIODS, averaged=AVERAGED):
    """(mean period of the last `averaged`, every period) from the rising crossings of one node."""
    rising = crossings(times, volts, threshold * vdd, True)
    if len(rising) < 2:
        raise RingError(f"the ring does not oscillate: {len(rising)} rising crossing(s) of {threshold:.0%} of the "
                        "supply")
    if len(rising) < periods + 1:
        raise _Short(len(rising) - 1)
    found = np.diff(rising)
    return float(np.mean(found[-averaged:])), found.tolist()


class _Short(Exception):
    def __init__(self, count):
        self.count = count


def spice_stage_delays(times, vectors, count, vdd, threshold, period):
    """{(stage index, output edge): delay} over the last settled period, following one edge twice
    round the ring from a rising edge of the last stage's output."""
    marks = {index: (crossings(times, vectors[f"v(n{index})"], threshold * vdd, True),
                     crossings(times, vectors[f"v(n{index})"], threshold * vdd, False)) for index in range(1, count + 1)}
    start = marks[count][0]
    start = start[start <= times[-1] - 2.2 * period]
    if not len(start):
        raise RingError("the run holds no settled period to read the stage delays from")
    moment, edge = float(start[-1]), "rise"
    found = {}
    for step in range(2 * count):
        index = step % count + 1
        edge = other_edge(edge)
        candidates = marks[index][0 if edge == "rise" else 1]
        later = candidates[candidates > moment]
        if not len(later):
            raise RingError(f"stage {index} has no {edge} edge after {moment * 1e9:.4g} ns")
        found[(index, edge)] = float(later[0]) - moment
        moment = float(later[0])
    return found


def spice_ring(bench, kit, corner, header, path, period_guess):
    clock = time.perf_counter()
    count = len(path.stages)
    saves = [f"v(n{index})" for index in range(1, count + 1)]
    fields = dict(corner=corner.name, corner_lib=kit.corner_lib, mos=corner.mos, netlist=kit.netlist, temp=corner.temp,
                  vdd=corner.vdd, options=OPTIONS, instances=ring_netlist(kit, path), ic=kick(count, corner.vdd),
                  saves=" ".join(saves))
    try:
        bench.use(f"ring_{corner.name}", "ring.sp", **fields)
    except SpiceError as error:
        raise RingError(f"ring at {corner.name}: ngspice cannot load the deck: {error}") from None
    threshold = header.output_fraction("rise")
    window = WINDOW_MARGIN * (PERIODS + 2) * period_guess
    step = period_guess / (2 * count * STEPS_PER_STAGE)
    runs = 0
    for _ in range(WINDOW_DOUBLINGS + 1):
        try:
            vectors = bench.simulate([], window, step, saves, uic=True)
        except SpiceError as error:
            raise RingError(f"ring at {corner.name}: ngspice run failed: {error}") from None
        runs += 1
        try:
            period, periods = period_of(vectors["time"], vectors[f"v(n{count})"], corner.vdd, threshold)
        except _Short as short:
            shortfall = short.count
            window *= 2
            continue
        stages = spice_stage_delays(vectors["time"], vectors, count, corner.vdd, threshold, period)
        return SpiceRing(period, periods, stages, window, runs, time.perf_counter() - clock, vectors)
    raise RingError(f"ring at {corner.name}: {shortfall} periods after {WINDOW_DOUBLINGS} doublings of the window, "
                    f"fewer than {PERIODS}")


def period_error(sta, spice):
    if not (math.isfinite(sta) and math.isfinite(spice)) or spice <= 0:
        raise RingError(f"a period of {sta!r} s against {spice!r} s cannot be judged")
    return (sta - spice) / spice


def bracket(minimum, maximum, spice):
    """The ngspice period against the periods of min and max analysis of the library as written."""
    for period in (minimum, maximum, spice):
        if not math.isfinite(period) or period <= 0:
            raise RingError(f"a period of {period!r} s cannot be bracketed")
    if minimum > maximum:
        raise RingError(f"min analysis reads a longer period ({minimum * 1e12:.2f} ps) than max analysis "
                        f"({maximum * 1e12:.2f} ps)")
    return {"min": minimum, "max": maximum, "inside": minimum <= spice <= maximum}


def stage_rows(sta, spice):
    """Each stage's delay per output edge in OpenSTA and in ngspice, with the error; the worst last."""
    rows = []
    for (index, edge), measured in sorted(spice.items()):
        timed = sta[(index, edge)]
        rows.append({"stage": index, "edge": edge, "sta": timed, "spice": measured, "error": (timed - measured) / measured})
    return rows


def worst_stage(rows):
    if not rows:
        raise RingError("no stage delays to judge")
    return max(rows, key=lambda row: abs(row["error"]))
