"""Timing groups of a Liberty file that a timed path can pass, and those it cannot."""

import itertools
from dataclasses import dataclass
from pathlib import Path

from ..arcs.logic import Function, FunctionError
from ..liberty.reader import read_library, text

TIMED_TYPES = ("combinational", "combinational_rise", "combinational_fall")
ENABLE_TYPE = "three_state_enable"
DISABLE_TYPE = "three_state_disable"
LOAD_UNITS = {"ff": 1e-15, "pf": 1e-12}
EDGES = ("rise", "fall")
# Liberty names the edge that enables a three-state output by the enable group's timing_sense.
UNATE_ENABLING = {"positive_unate": "rise", "negative_unate": "fall"}
UNATE_OF_ENABLING = {edge: sense for sense, edge in UNATE_ENABLING.items()}


class PathError(RuntimeError):
    pass


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Arc:
    """One timing group with the side state that its stages are tied to."""

    cell: str
    pin: str
    output: str
    when: str
    side: tuple
    sense: str
    inputs: tuple
    outputs: tuple
    max_load: float = None
    enabling_edge: str = None
    enabled_edge: str = None

    @property
    def enables(self):
        return self.enabling_edge is not None

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        kind = " enable" if self.enables else ""
        return f"{self.cell} {self.pin}->{self.output}{kind}" + (f" [{side}]" if side else "")

    def output_edge(self, input_edge):
        if self.enables:
            if input_edge != self.enabling_edge:
                raise PathError(f"{self.label}: a {input_edge} edge of {self.pin} does not enable {self.output}, "
                                f"only a {self.enabling_edge} edge does")
            return self.enabled_edge
        return input_edge if self.sense == "positive_unate" else other_edge(input_edge)

    def as_dict(self):
        found = {"cell": self.cell, "pin": self.pin, "output": self.output, "when": self.when,
                 "side": dict(self.side), "sense": self.sense}
        if self.enables:
            found["enable"] = {"input": self.enabling_edge, "output": self.enabled_edge}
        return found


@dataclass(frozen=True)
class LibraryArcs:
    name: str
    arcs: tuple
    skipped: tuple
    disabled: tuple
    enables: tuple = ()
    capacitance: dict = None  # {(cell, input pin): (rise, fall) in F}
    # {(cell, input pin): {"min": (rise, fall), "max": (rise, fall)}} of the pins that carry ranges
    ranges: dict = None

    def pin_load(self, cell, pin, analysis=None):
        """(rise, fall) that OpenSTA puts on a net for the pin: the range's least value in min
        analysis and its greatest in max analysis, else the pin's value. None where it has none."""
        if analysis is not None and self.ranges and (cell, pin) in self.ranges:
            return self.ranges[(cell, pin)][analysis]
        return (self.capacitance or {}).get((cell, pin))


def _side_state(function, three_state, arc_pin, inputs, when, wanted_sense, where):
    """The first assignment of the other inputs that satisfies when and moves the output with the wanted sense."""
    others = [pin for pin in inputs if pin != arc_pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = side | {arc_pin: 0}, side | {arc_pin: 1}
        try:
            if when is not None and not (when(low) and when(high)):
                continue
            if three_state is not None and (three_state(low) or three_state(high)):
                continue
            before, after = function(low), function(high)
        except FunctionError as error:
            raise PathError(f"{where}: {error}") from None
        if before == after:
            continue
        sense = "positive_unate" if after else "negative_unate"
        if wanted_sense in ("positive_unate", "negative_unate") and sense != wanted_sense:
            continue
        return tuple(zip(others, levels)), sense
    raise PathError(f"{where}: no side state sensitises the arc" + (f" under when {when.text}" if when else ""))


def _enable_states(function, three_state, arc_pin, inputs, when, declared_sense, where):
    """(side, enabling edge, output edge) of the first state that enables the output to each level."""
    if three_state is None:
        raise PathError(f"{where}: a three_state_enable group on an output without three_state")
    if arc_pin not in three_state.pins:
        raise PathError(f"{where}: three_state '{three_state.text}' does not read {arc_pin}, so no edge of it "
                        "enables the output")
    others = [pin for pin in inputs if pin != arc_pin]
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    try:
        if all(three_state(state) for state in states):
            raise PathError(f"{where}: three_state '{three_state.text}' is never false, so the output is never "
                            "enabled")
        found = {}
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            for before in (0, 1):
                off, on = side | {arc_pin: before}, side | {arc_pin: 1 - before}
                if when is not None and not (when(off) and when(on)):
                    continue
                if not three_state(off) or three_state(on):
                    continue
                enabling = "rise" if before == 0 else "fall"
                if declared_sense in UNATE_ENABLING and UNATE_ENABLING[declared_sense] != enabling:
                    continue
                found.setdefault("rise" if function(on) else "fall", (tuple(zip(others, levels)), enabling))
    except FunctionError as error:
        raise PathError(f"{where}: {error}") from None
    if not found:
        edge = f" on a {UNATE_ENABLING[declared_sense]} edge, as timing_sense {declared_sense} says" \
            if declared_sense in UNATE_ENABLING else ""
        raise PathError(f"{where}: no side state lets {arc_pin} enable the output{edge}"
                        + (f" under when {when.text}" if when else ""))
    return [(found[edge][0], found[edge][1], edge) for edge in EDGES if edge in found]


def library_arcs(path):
    """Every timing group of the library that a path can pass, and those it cannot, with the reason."""
    library = read_library(path, PathError)
    unit = library.get("capacitive_load_unit")
    try:
        scale = float(unit[0]) * LOAD_UNITS[text(unit[1]).lower()] if unit else None
    except (KeyError, TypeError, ValueError, IndexError):
        raise PathError(f"{path}: capacitive_load_unit {unit} is not read") from None

    arcs, skipped, disabled, enables = [], [], [], []
    capacitance, ranges = {}, {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        pins = {}
        for group in cell.get_groups("pin"):
            for pin in group.args:
                pins[text(pin)] = group
        inputs = tuple(pin for pin, group in pins.items() if text(group.get("direction")) == "input")
        outputs = tuple(pin for pin, group in pins.items() if text(group.get("direction")) == "output")
        for pin in inputs:
            capacitance[(name, pin)] = _pin_capacitance(pins[pin], scale, f"{path}: cell {name} pin {pin}")
            found = pin_ranges(pins[pin], scale, f"{path}: cell {name} pin {pin}")
            if found:
                ranges[(name, pin)] = found

        # A flop starts and ends register paths, which these combinational paths do not hold.
        if cell.get_groups("ff") or cell.get_groups("latch"):
            skipped += [(f"{name} {text(timing.get('related_pin'))}->{output}",
                         f"{text(timing.get('timing_type'))}: a sequential cell, which no combinational path crosses")
                        for output in outputs for timing in pins[output].get_groups("timing")]
            continue
        for output in outputs:
            group = pins[output]
            where = f"{path}: cell {name} pin {output}"
            try:
                function = Function.parse(text(group.get("function")) or "")
                three_state = text(group.get("three_state"))
                three_state = Function.parse(three_state) if three_state else None
            except FunctionError as error:
                raise PathError(f"{where}: {error}") from None

            timings = group.get_groups("timing")
            conditioned = {(pin, _role(timing)) for timing in timings if timing.get("when") is not None
                           for pin in (text(timing.get("related_pin")) or "").split()}
            for timing in timings:
                kind = text(timing.get("timing_type")) or "combinational"
                sense = text(timing.get("timing_sense"))
                when_text = text(timing.get("when"))
                related = (text(timing.get("related_pin")) or "").split()
                if not related:
                    raise PathError(f"{where}: a timing group has no related_pin")
                for pin in related:
                    label = f"{name} {pin}->{output}" + (f" when {when_text}" if when_text else "")
                    if pin not in inputs:
                        raise PathError(f"{where}: related_pin {pin} is no input of the cell")
                    if kind == DISABLE_TYPE:
                        skipped.append((label, "three_state_disable: the output floats in ngspice, "
                                                "so no path crosses it"))
                        disabled.append((name, pin, output))
                        continue
                    if kind not in TIMED_TYPES and kind != ENABLE_TYPE:
                        raise PathError(f"{where}: timing_type {kind} from {pin} is not timed on paths")
                    # time_path.tcl disables a default group beside when groups of the same pin and
                    # role, so no stage can be timed by it.
                    if when_text is None and (pin, _role(timing)) in conditioned:
                        skipped.append((label, "default group beside when groups, which the path script "
                                               "disables"))
                        continue
                    try:
                        when = Function.parse(when_text) if when_text else None
                    except FunctionError as error:
                        raise PathError(f"{where}: {error}") from None
                    if kind == ENABLE_TYPE:
                        for side, enabling, edge in _enable_states(function, three_state, pin, inputs, when, sense,
                                                                   f"{where} related_pin {pin}"):
                            enables.append(Arc(name, pin, output, when_text, side, UNATE_OF_ENABLING[enabling],
                                               inputs, outputs, _max_load(group, scale, where), enabling, edge))
                        continue
                    side, found_sense = _side_state(function, three_state, pin, inputs, when, sense,
                                                    f"{where} related_pin {pin}")
                    arcs.append(Arc(name, pin, output, when_text, side, found_sense, inputs, outputs,
                                    _max_load(group, scale, where)))

    if not arcs:
        raise PathError(f"{path}: no timing group that a path can pass")
    return LibraryArcs(text(library.args[0]) if library.args else Path(path).stem,
                       tuple(arcs), tuple(skipped), tuple(disabled), tuple(enables), capacitance, ranges)


def _pin_capacitance(group, scale, where):
    """(rise, fall) of an input pin, from rise_capacitance and fall_capacitance, else capacitance."""
    found = []
    for name in ("rise_capacitance", "fall_capacitance"):
        value = text(group.get(name)) or text(group.get("capacitance"))
        if value is None:
            return None
        if scale is None:
            raise PathError(f"{where}: {name} without a capacitive_load_unit")
        try:
            found.append(float(value) * scale)
        except ValueError:
            raise PathError(f"{where}: {name} '{value}' is not a number") from None
    return tuple(found)


def pin_ranges(group, scale, where):
    """{"min": (rise, fall), "max": (rise, fall)} of an input pin's capacitance ranges, or None where
    it has neither. A pin with one range takes its value on the other edge, as OpenSTA does."""
    if group.get("rise_capacitance_range") is None and group.get("fall_capacitance_range") is None:
        return None
    if scale is None:
        raise PathError(f"{where}: a capacitance range without a capacitive_load_unit")
    ends = {"min": [], "max": []}
    for edge in EDGES:
        found = group.get(f"{edge}_capacitance_range")
        if found is None:
            value = text(group.get(f"{edge}_capacitance")) or text(group.get("capacitance"))
            if value is None:
                raise PathError(f"{where}: no {edge}_capacitance beside the other edge's range")
            found = [value, value]
        try:
            low, high = (float(text(end)) * scale for end in found)
        except (TypeError, ValueError):
            raise PathError(f"{where}: {edge}_capacitance_range {found} is not two numbers") from None
        if low > high:
            raise PathError(f"{where}: {edge}_capacitance_range {found} starts above its end")
        ends["min"].append(low)
        ends["max"].append(high)
    return {analysis: tuple(values) for analysis, values in ends.items()}


def _role(timing):
    kind = text(timing.get("timing_type")) or "combinational"
    return "combinational" if kind in TIMED_TYPES else kind


def _max_load(group, scale, where):
    found = text(group.get("max_capacitance"))
    if found is None:
        return None
    if scale is None:
        raise PathError(f"{where}: max_capacitance without a capacitive_load_unit")
    try:
        return float(found) * scale
    except ValueError:
        raise PathError(f"{where}: max_capacitance '{found}' is not a number") from None
