"""Liberty function strings and the arcs they sensitise."""

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]\.]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    found = []
    for name, constant, symbol in _TOKEN.findall(text):
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("const", int(constant)))
        elif symbol.strip():
            found.append(("op", symbol))
    return found


class _Parser:
    """Precedence: ! and ' bind tightest, then ^, then & * and juxtaposition, then + |."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def parse(self):
        tree = self.either()
        if self.at != len(self.tokens):
            raise FunctionError(f"function '{self.text}': unexpected '{self.peek()[1]}'")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in (("op", "+"), ("op", "|")):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "*"), ("op", "&")):
                self.take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.unary()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            tree = ("not", self.unary())
        elif (kind, value) == ("op", "("):
            tree = self.either()
            if self.take() != ("op", ")"):
                raise FunctionError(f"function '{self.text}': missing ')'")
        elif kind == "name":
            tree = ("pin", value)
        elif kind == "const":
            tree = ("const", value)
        else:
            raise FunctionError(f"function '{self.text}': unexpected {value!r}")
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def _evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], levels)
    left, right = _evaluate(tree[1], levels), _evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def _names(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(_names(part) for part in tree[1:] if isinstance(part, tuple)))


@dataclass(frozen=True)
class Function:
    text: str
    tree: tuple

    @classmethod
    def parse(cls, text):
        return cls(text, _Parser(text).parse())

    @property
    def pins(self):
        return _names(self.tree)

    def __call__(self, levels):
        missing = self.pins - set(levels)
        if missing:
            raise FunctionError(f"function '{self.text}': no level for {', '.join(sorted(missing))}")
        return _evaluate(self.tree, levels)


COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
RISING_EDGE = "rising_edge"
CLEAR = "clear"
PRESET = "preset"
SEQUENTIAL = (RISING_EDGE, CLEAR, PRESET)


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class SideArc:
    """One input pin toggling under one assignment of the other inputs.

    A three-state arc has one input edge only, and its output edge follows the level that the
    output is driven to (`level`) rather than the input edge. Liberty times Z to 1 and 0 to Z as
    rise, so an enable to 1 and a disable from 0 are the rise tables.
    """

    pin: str
    output: str
    side: tuple
    sense: str
    kind: str = COMBINATIONAL
    level: int = None
    # The one input edge of a flop's arc: the clock's active edge, or the edge that asserts the clear
    edge: str = None

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side)

    @property
    def input_edges(self):
        if self.kind == COMBINATIONAL:
            return ("rise", "fall")
        if self.kind in SEQUENTIAL:
            return (self.edge,)
        rising = self.sense == "positive_unate"
        return ("rise",) if rising else ("fall",)

    def output_edge(self, input_edge):
        if self.kind == ENABLE or self.kind in SEQUENTIAL:
            return "rise" if self.level else "fall"
        if self.kind == DISABLE:
            return "fall" if self.level else "rise"
        if self.sense == "positive_unate":
            return input_edge
        return other_edge(input_edge)


def _enabled(three_state, levels):
    return three_state is None or not three_state(levels)


def _toggles(inputs):
    """(pin, side state, all levels with the pin low, all levels with it high) over every pin and state."""
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            yield pin, tuple(zip(others, levels)), side | {pin: 0}, side | {pin: 1}


def sensitised_arcs(inputs, output, function, three_state=None):
    """Every (pin, side state) whose toggle moves the output, with its sense.

    With a three-state condition only states that keep the output driven at both levels of the pin
    count, so a data pin of ebufn_2 is timed with TE_B low.
    """
    found = []
    for pin, state, low, high in _toggles(inputs):
        if not (_enabled(three_state, low) and _enabled(three_state, high)):
            continue
        if function(low) != function(high):
            sense = "positive_unate" if function(high) else "negative_unate"
            found.append(SideArc(pin, output, state, sense))
    return found


def three_state_arcs(inputs, output, function, three_state):
    """Enable and disable arcs of every pin whose toggle turns the output's driver on or off.

    The enable arc's sense names the edge that turns the driver on (negative_unate: the pin falls),
    and the disable arc's the edge that turns it off, as Liberty writes them.
    """
    found = []
    for pin, state, low, high in _toggles(inputs):
        off_low, off_high = three_state(low), three_state(high)
        if off_low == off_high:
            continue
        if pin in function.pins:
            raise FunctionError(f"function '{function.text}': {pin} both drives and enables {output}, "
                                "which these benches do not time")
        level = function(low if off_high else high)
        turns_on_rising = bool(off_low)
        found.append(SideArc(pin, output, state, "positive_unate" if turns_on_rising else "negative_unate",
                             ENABLE, level))
        found.append(SideArc(pin, output, state, "negative_unate" if turns_on_rising else "positive_unate",
                             DISABLE, level))
    return found


def output_arcs(inputs, output, function, three_state=None):
    """Data arcs of an output, then its enable and disable arcs where it has a three-state condition."""
    found = sensitised_arcs(inputs, output, function, three_state)
    if three_state is not None:
        found += three_state_arcs(inputs, output, function, three_state)
    return found


def disabled_states(inputs, three_state):
    """Every input assignment under which the output's driver is off."""
    return [tuple(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))
            if three_state(dict(zip(inputs, levels)))]


def pin_sense(arcs):
    senses = {arc.sense for arc in arcs}
    return senses.pop() if len(senses) == 1 else "non_unate"
