"""Flip-flops: the preamble of every run, the roles of the pins and the arcs of the outputs."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice.decks import TEMPLATES
from .logic import CLEAR, PRESET, RISING_EDGE, SideArc

TEMPLATE = "sequential.sp"
# The output must start within this share of the swing of its rail when the measured edge begins
RAIL_SHARE = 0.1

_PARAM = re.compile(r"^\.param\s+(.*)$", re.I | re.M)


class SequentialError(ValueError):
    pass


@dataclass(frozen=True)
class Preamble:
    edge: float
    release: float
    clock: float
    clock_fall: float
    data: float
    end: float
    settle: float

    def start(self, load):
        """When the measured edge may begin: a heavy load needs longer to settle after the preamble."""
        return self.end + self.settle * load


def read_preamble(path=TEMPLATES / TEMPLATE):
    """The preamble's times from the deck template, which every run's cache key holds."""
    path = Path(path)
    values = {}
    for line in _PARAM.findall(path.read_text()):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            values[name] = value
    found = {}
    for field in Preamble.__dataclass_fields__:
        text = values.get(f"preamble_{field}")
        if text is None:
            raise SequentialError(f"{path}: no preamble_{field} parameter")
        try:
            found[field] = float(text)
        except ValueError:
            raise SequentialError(f"{path}: preamble_{field} = {text!r} is not a number in seconds") from None
    preamble = Preamble(**found)
    order = [preamble.release, preamble.clock, preamble.clock_fall, preamble.data, preamble.end]
    if preamble.settle < 0:
        raise SequentialError(f"{path}: preamble_settle = {preamble.settle:g} s/F is negative")
    if not preamble.edge > 0 or any(later <= earlier + preamble.edge for earlier, later in zip(order, order[1:])):
        raise SequentialError(f"{path}: the preamble's times {order} are not in order, each an edge after the last")
    return preamble


@dataclass(frozen=True)
class Roles:
    """Which pin clocks the flop, which clears it and at what level, and which carries the data."""
    clock: str
    clear: str
    clear_level: int
    data: str
    state: str
    inverted: str

    def idle(self):
        """Side levels that leave the flop free to clock."""
        return {self.clear: 1 - self.clear_level}


def _single_pin(text, what, cell):
    found = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", text or "")
    if not found:
        raise SequentialError(f"{cell}: {what} '{text}' is not a single pin, which these benches do not time")
    return found.group(2), 0 if found.group(1) else 1


def roles(cell, state):
    """The roles of a flop's pins from its kit state group."""
    kind, variables = state.kind, state.variables
    attributes = [(name, value.strip('"')) for name, value in state.attributes]
    if kind != "ff":
        raise SequentialError(f"{cell}: a {kind} group is not built yet; this release times flip-flops")
    given = dict(attributes)
    unknown = sorted(set(given) - {"clocked_on", "next_state", "clear"})
    if unknown:
        raise SequentialError(f"{cell}: the ff group's {', '.join(unknown)} is not built yet")
    clock, edge = _single_pin(given.get("clocked_on"), "clocked_on", cell)
    if not edge:
        raise SequentialError(f"{cell}: a flop clocked on the falling edge is not built yet")
    data, level = _single_pin(given.get("next_state"), "next_state", cell)
    if not level:
        raise SequentialError(f"{cell}: an inverted next_state is not built yet")
    clear, clear_level = _single_pin(given.get("clear"), "clear", cell)
    if len(variables) != 2:
        raise SequentialError(f"{cell}: the ff group names {', '.join(variables)}, not a state and its inverse")
    return Roles(clock, clear, clear_level, data, *variables)


def output_level(roles, function, value):
    """The level of an output whose function is the state or its inverse, with the state at `value`."""
    if function == roles.state:
        return value
    if function == roles.inverted:
        return 1 - value
    raise SequentialError(f"output function '{function}' is neither {roles.state} nor {roles.inverted}")


def flop_arcs(roles, inputs, output, function):
    """The clock-to-output arc for each captured value and the clear arc of one output."""
    def side(levels):
        return tuple((pin, levels[pin]) for pin in inputs if pin in levels)

    found = []
    for value in (1, 0):
        levels = {roles.data: value, **roles.idle()}
        found.append(SideArc(roles.clock, output, side(levels), "non_unate", RISING_EDGE,
                             output_level(roles, function, value), "rise"))
    # The preamble loads a 1, so the clear moves every output. It is timed from every level of the
    # clock and the data, because the stored 1 holds at each and the cell's delay differs.
    level = output_level(roles, function, 0)
    sense = "positive_unate" if level == roles.clear_level else "negative_unate"
    for clock in (0, 1):
        for data in (0, 1):
            found.append(SideArc(roles.clear, output, side({roles.clock: clock, roles.data: data}), sense,
                                 PRESET if level else CLEAR, level, "rise" if roles.clear_level else "fall"))
    return found


def loaded_value(kind, side, roles):
    """The value that the preamble's clock edge loads: the opposite of the one to be captured."""
    levels = dict(side)
    return 1 - levels[roles.data] if kind == RISING_EDGE else 1


def _ramp(points, time, level, edge, vdd):
    points.append((time, points[-1][1]))
    points.append((time + edge, level * vdd))


def preamble_points(roles, preamble, vdd, loaded, data_level, clock_level=0):
    """{pin: [(time, volts)]} of the clock, clear and data pins up to the end of the preamble. The clock
    falls again after its edge unless `clock_level` holds it high; the data moves only after that
    edge, so the flop keeps the loaded value either way."""
    if clock_level not in (0, 1):
        raise SequentialError(f"the clock level {clock_level!r} is neither 0 nor 1")
    edge = preamble.edge
    clear = [(0.0, roles.clear_level * vdd)]
    _ramp(clear, preamble.release, 1 - roles.clear_level, edge, vdd)
    clock = [(0.0, 0.0)]
    _ramp(clock, preamble.clock, 1, edge, vdd)
    if not clock_level:
        _ramp(clock, preamble.clock_fall, 0, edge, vdd)
    data = [(0.0, loaded * vdd)]
    if data_level != loaded:
        _ramp(data, preamble.data, data_level, edge, vdd)
    return {roles.clear: clear, roles.clock: clock, roles.data: data}


def arc_stimulus(task, edge, roles, preamble, load):
    """{pin: (times, volts)} of one arc run: the preamble, then the measured edge once the load has settled."""
    vdd = task.corner.vdd
    levels = dict(task.side)
    clock_level = levels.get(roles.clock, 0)
    if clock_level and task.kind == RISING_EDGE:
        raise SequentialError(f"{task.label}: a clock-to-output run holds the clock high as a side pin")
    loaded = loaded_value(task.kind, task.side, roles)
    points = preamble_points(roles, preamble, vdd, loaded, levels[roles.data], clock_level)
    times, volts = edge.pwl(preamble.start(load), vdd)
    measured = points[task.pin]
    if abs(measured[-1][1] - volts[0]) > 1e-9:
        raise SequentialError(f"{task.label}: the preamble leaves {task.pin} at {measured[-1][1]:.4g} V, where "
                              f"its measured edge starts at {volts[0]:.4g} V")
    points[task.pin] = measured + list(zip(times, volts))
    return {pin: ([time for time, _ in found], [level for _, level in found]) for pin, found in points.items()}


def check_rail(times, volts, vdd, level, at, where):
    """The output at `at` lies within RAIL_SHARE of the swing of the rail `level`."""
    value = float(np.interp(at, times, volts))
    rail = level * vdd
    if abs(value - rail) > RAIL_SHARE * vdd:
        raise SequentialError(f"{where}: the preamble left the output at {value:.4g} V at {at * 1e9:.4g} ns, not "
                              f"within {RAIL_SHARE:.0%} of the {'high' if level else 'low'} rail ({rail:.4g} V)")
    return value


def pin_side_points(roles, preamble, vdd, side):
    """{pin: [(time, volts)]} of a flop's side pins in a pin capacitance run. The clear is released
    and the clock, if it is a side pin, loads the data before the measured pin moves at the end of
    the preamble, so the stored value is known. A measured clock or clear holds its first level, and
    the reset or its own level then sets the state."""
    edge = preamble.edge
    found = {}
    for pin, level in side:
        if pin == roles.clear:
            points = [(0.0, roles.clear_level * vdd)]
            _ramp(points, preamble.release, level, edge, vdd)
        elif pin == roles.clock:
            points = [(0.0, 0.0)]
            _ramp(points, preamble.clock, 1, edge, vdd)
            _ramp(points, preamble.clock_fall, 0, edge, vdd)
            if level:
                _ramp(points, preamble.data, 1, edge, vdd)
        else:
            points = [(0.0, level * vdd)]
        found[pin] = points
    return found
