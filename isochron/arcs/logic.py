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


@dataclass(frozen=True)
class SideArc:
    """One input pin toggling under one assignment of the other inputs."""

    pin: str
    output: str
    side: tuple
    sense: str

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side)

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def sensitised_arcs(inputs, output, function):
    """Every (pin, side state) whose toggle moves the output, with its sense."""
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = function(side | {pin: 0}), function(side | {pin: 1})
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                found.append(SideArc(pin, output, tuple(zip(others, levels)), sense))
    return found


def pin_sense(arcs):
    senses = {arc.sense for arc in arcs}
    return senses.pop() if len(senses) == 1 else "non_unate"
