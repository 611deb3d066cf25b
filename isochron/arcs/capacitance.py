"""Effective input pin capacitance behind a reference driver, and the second bench that checks it."""

from dataclasses import dataclass

import numpy as np
from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from scipy.interpolate import PchipInterpolator
from scipy.optimize import minimize_scalar

from ..spice.bench import pwl_command
from ..spice.decks import OPTIONS, node
from ..spice.session import SpiceError
from . import sequential
from .measure import NotCrossed, output_edge

START = 20e-12
WINDOW_DOUBLINGS = 4
SETTLE = 100e-12
STEPS_PER_SLEW = 20

DRIVERS = ("sg13g2_inv_1", "sg13g2_inv_4")
DRIVER_SLEWS = (18.6e-12, 1454.1e-12)
FITS = ("delay", "slew", "joint")
# Grid slews tried behind each driver when the definition is chosen on the timed paths
STUDY_SLEWS = (18.6e-12, 164.46e-12, 283.59e-12, 489.01e-12, 843.25e-12, 1454.1e-12, 2507.4e-12)

# The cell's output carries about one fanout-1 pin while its input is measured (the grid's third load).
OUTPUT_LOAD = 3.552e-15

SWEEP = tuple(float(f"{value:.5g}") for value in np.geomspace(0.25e-15, 50e-15, 24))

# Second bench: the driver's 50 % time into the written capacitor against the real pin
BENCH_FRACTION = 0.05
BENCH_FLOOR = 2e-12


class CapacitanceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    driver: str
    slew: float

    @property
    def label(self):
        return f"{self.driver} at {self.slew * 1e12:.4g} ps"


@dataclass(frozen=True)
class Definition:
    condition: Condition
    fit: str

    @property
    def label(self):
        return f"{self.fit} fit behind {self.condition.label}"


def conditions(slews=DRIVER_SLEWS):
    return tuple(Condition(driver, slew) for driver in DRIVERS for slew in slews)


def definitions(slews=DRIVER_SLEWS):
    return tuple(Definition(condition, fit) for condition in conditions(slews) for fit in FITS)


CONDITIONS = conditions()
DEFINITIONS = definitions()


def driver_edge(edges, direction, slew):
    """The driver is an inverter, so a rising pin needs a falling edge at the driver's input."""
    return edges["fall" if direction == "rise" else "rise"][slew]


def deck_fields(kit, corner, condition, load_name, load_lines, sources="", extra=None):
    return dict(driver=condition.driver, load_name=load_name, corner=corner.name, corner_lib=kit.corner_lib,
                mos=corner.mos, netlist=kit.netlist, extra=f'.include "{extra}"' if extra else "",
                temp=corner.temp, options=OPTIONS, vdd=corner.vdd, sources=sources, load=load_lines)


def capacitor_fields(kit, corner, condition):
    return deck_fields(kit, corner, condition, "a capacitor", "cpin pin 0 1f")


def cell_fields(kit, corner, condition, cell, ports, pin, inputs, outputs, extra=None):
    """The measured pin is the driver's output node; other inputs are sources that alter sets to the side state."""
    sources = "\n".join(f"v{node(other)} {node(other)} 0 pwl(0 0 1 0)" for other in inputs if other != pin)
    loads = [f"cload_{node(output)} {node(output)} 0 {OUTPUT_LOAD:.6e}" for output in outputs]

    def port(name):
        if name.upper() in ("VDD", "VSS"):
            return name.lower()
        return "pin" if name == pin else node(name)

    instance = f"xdut {' '.join(port(name) for name in ports)} {cell}"
    return deck_fields(kit, corner, condition, f"{cell} {pin}", "\n".join([instance, *loads]), sources, extra)


def _guess(edge):
    return max(10e-12, edge.slew / 5)


def _tmax(edge):
    # Sized by the driver's input edge alone, so the sweep and the pin runs of one condition step alike.
    return max(0.2e-12, min(edge.slew, _guess(edge)) / STEPS_PER_SLEW)


def edge_at_pin(bench, corner, header, edge, direction, commands, label, start=START):
    """Delay from the driver's input threshold to the pin's, and the pin's slew; the window doubles until complete."""
    vdd = corner.vdd
    times, volts = edge.pwl(start, vdd)
    lines = [pwl_command("vdrive", [0.0, *times], [volts[0], *volts]), *commands]
    input_time = edge.middle(start, header.input_fraction(edge.direction))
    stop = start + edge.duration + SETTLE + 4 * _guess(edge)
    key = bench.key(lines + [f"pin window {stop:.6e}"])
    if bench.cache is not None:
        found = bench.cache.get(key)
        if found is not None:
            return found, True
    problem = None
    for _ in range(WINDOW_DOUBLINGS + 1):
        try:
            vectors = bench.simulate(lines, stop, _tmax(edge), ["pin"])
            delay, slew = output_edge(vectors["time"], vectors["pin"], vdd, direction == "rise", input_time, header)
        except SpiceError as error:
            raise CapacitanceError(f"{label}: {error}") from None
        except NotCrossed as error:
            problem = error
            stop *= 2
            continue
        result = {"delay": delay, "slew": slew}
        if not all(np.isfinite(list(result.values()))):
            raise CapacitanceError(f"{label}: non-finite delay or slew at the pin")
        if bench.cache is not None:
            bench.cache.put(key, result)
        return result, False
    raise CapacitanceError(f"{label}: {problem} after {WINDOW_DOUBLINGS} doublings of the window")


def _load(bench, name, fields, label):
    try:
        bench.use(name, "pincap.sp", **fields)
    except SpiceError as error:
        raise CapacitanceError(f"{label}: ngspice cannot load the bench: {error}") from None


def capacitor_run(bench, kit, corner, header, edges, condition, direction, capacitance):
    if capacitance <= 0:
        raise CapacitanceError(f"{corner.name}: a {capacitance * 1e15:.4g} fF capacitor cannot stand in for a pin")
    label = f"{condition.label} into {capacitance * 1e15:.4g} fF, {direction} at {corner.name}"
    _load(bench, f"pincap_{corner.name}_{condition.driver}", capacitor_fields(kit, corner, condition), label)
    return edge_at_pin(bench, corner, header, driver_edge(edges, direction, condition.slew), direction,
                       [f"alter cpin = {capacitance:.6e}"], label)


def sweep(bench, kit, corner, header, edges, condition, direction, capacitors=SWEEP):
    """(capacitors, delays, slews, runs, hits) behind one driver condition, shared by every pin of the corner."""
    delays, slews, runs, hits = [], [], 0, 0
    for capacitance in capacitors:
        before = bench.runs
        found, hit = capacitor_run(bench, kit, corner, header, edges, condition, direction, capacitance)
        runs += bench.runs - before
        hits += hit
        delays.append(found["delay"])
        slews.append(found["slew"])
    return list(capacitors), delays, slews, runs, hits


def pin_runs(bench, kit, corner, header, edges, condition, cell, ports, pin, inputs, outputs, sides, extra=None,
             roles=None, preamble=None):
    """{(side, direction): {delay, slew}} of the driver into the real pin, one run per side state and edge.
    A flop's pin moves after the preamble, which sets its stored value first."""
    fields = cell_fields(kit, corner, condition, cell, ports, pin, inputs, outputs, extra)
    _load(bench, f"pincap_{corner.name}_{condition.driver}_{cell}_{node(pin)}", fields,
          f"{cell} {pin} behind {condition.label} at {corner.name}")
    found, runs, hits = {}, 0, 0
    start = preamble.end if roles is not None else START
    for side in sides:
        if roles is not None:
            points = sequential.pin_side_points(roles, preamble, corner.vdd, side)
            levels = [pwl_command(f"v{node(other)}", [time for time, _ in found_points],
                                  [volts for _, volts in found_points]) for other, found_points in points.items()]
        else:
            levels = [pwl_command(f"v{node(other)}", [0.0, 1.0], [level * corner.vdd] * 2) for other, level in side]
        state = " ".join(f"{other}={level}" for other, level in side) or "no side pins"
        for direction in ("rise", "fall"):
            label = f"{cell} {pin} ({direction}) [{state}] behind {condition.label} at {corner.name}"
            before = bench.runs
            found[(side, direction)], hit = edge_at_pin(bench, corner, header,
                                                        driver_edge(edges, direction, condition.slew), direction,
                                                        levels, label, start)
            runs += bench.runs - before
            hits += hit
    return found, runs, hits


def fit(capacitors, delays, slews, delay, slew, kind, label="pin"):
    """The capacitor that reproduces the pin's delay, its slew, or both by least relative squares."""
    if kind not in FITS:
        raise CapacitanceError(f"{label}: unknown fit {kind!r}")
    caps = np.log(np.asarray(capacitors, float))
    delays, slews = np.asarray(delays, float), np.asarray(slews, float)
    for name, values in (("delay", delays), ("slew", slews)):
        if len(values) < 4 or not np.all(np.diff(values) > 0):
            raise CapacitanceError(f"{label}: the capacitor sweep's {name} does not rise with the capacitor")
    for name, value, values in (("delay", delay, delays), ("slew", slew, slews)):
        if not np.isfinite(value) or not values[0] <= value <= values[-1]:
            raise CapacitanceError(f"{label}: {name} {value * 1e12:.4g} ps lies outside the capacitor sweep "
                                   f"({values[0] * 1e12:.4g} to {values[-1] * 1e12:.4g} ps, "
                                   f"{capacitors[0] * 1e15:.4g} to {capacitors[-1] * 1e15:.4g} fF)")

    by_delay = float(PchipInterpolator(delays, caps)(delay))
    by_slew = float(PchipInterpolator(slews, caps)(slew))
    if kind == "delay":
        return float(np.exp(by_delay))
    if kind == "slew":
        return float(np.exp(by_slew))

    delay_of, slew_of = PchipInterpolator(caps, delays), PchipInterpolator(caps, slews)
    low, high = sorted((by_delay, by_slew))
    if high - low < 1e-9:
        return float(np.exp(low))

    def cost(log_cap):
        return ((delay_of(log_cap) - delay) / delay) ** 2 + ((slew_of(log_cap) - slew) / slew) ** 2

    best = minimize_scalar(cost, bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    return float(np.exp(best.x))


def capacitor_delay(capacitors, delays, capacitance):
    """The driver's delay into a capacitor, read off the sweep."""
    return float(PchipInterpolator(np.log(np.asarray(capacitors, float)), np.asarray(delays, float))(np.log(capacitance)))


def bench_limit(real):
    return max(BENCH_FRACTION * abs(real), BENCH_FLOOR)


def bench_row(cell, pin, direction, written, capacitor_delay, real_delays):
    """The written capacitor's driver delay against the real pin's.

    The written value is the mean over side states, so it is held against the mean of their delays. The spread
    of the states is the range's business and is reported beside it.
    """
    delays = [delay for _, delay in real_delays]
    if not delays or not all(np.isfinite(delays + [capacitor_delay])) or min(delays) <= 0:
        raise CapacitanceError(f"{cell} {pin} ({direction}): no usable delay into the real pin for the second bench")
    real = float(np.mean(delays))
    return {"cell": cell, "pin": pin, "edge": direction, "written": written, "capacitor_delay": capacitor_delay,
            "pin_delay": real, "pin_delays": [min(delays), max(delays)], "side_states": len(delays),
            "ratio": abs(capacitor_delay - real) / bench_limit(real),
            "error_pct": 100 * (capacitor_delay - real) / real}


def bench_misses(rows):
    return [row for row in rows if row["ratio"] > 1]


def worst_row(rows):
    if not rows:
        raise CapacitanceError("the second bench ran no pin")
    return max(rows, key=lambda row: row["ratio"])


LOAD_UNITS = {"ff": 1e-15, "pf": 1e-12}


def written_values(text, source="the written library"):
    """{(cell, input pin): {rise, fall}} in farads, read back from Liberty text."""
    try:
        library = parse_liberty(text)
    except (ParserError, AssertionError, ValueError) as error:
        raise CapacitanceError(f"{source}: does not parse as Liberty ({error})") from None
    unit = library.get_attributes("capacitive_load_unit")
    try:
        scale = float(str(unit[0][0])) * LOAD_UNITS[str(unit[0][1]).lower()]
    except (IndexError, KeyError, ValueError):
        raise CapacitanceError(f"{source}: capacitive_load_unit is missing or unknown ({unit})") from None

    values = {}
    for cell in library.get_groups("cell"):
        cell_name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            if str(pin.get("direction")).strip('"') != "input":
                continue
            pin_name = str(pin.args[0]).strip('"')
            found = {}
            for direction in ("rise", "fall"):
                value = pin.get(f"{direction}_capacitance")
                if value is None:
                    raise CapacitanceError(f"{source}: {cell_name} pin {pin_name} has no {direction}_capacitance")
                found[direction] = float(str(value)) * scale
            values[(cell_name, pin_name)] = found
    return values
