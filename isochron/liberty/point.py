"""A copy of one of our libraries whose capacitance ranges hold the written values alone."""

import re

_PIN = re.compile(r"^\s*pin\s*\(")
_VALUE = re.compile(r"^\s*(rise|fall)_capacitance\s*:\s*([^;\s]+)\s*;")
_RANGE = re.compile(r"^(\s*)(rise|fall)_capacitance_range\s*\(")


class PointError(ValueError):
    pass


def point_text(text, source):
    """The library text with each pin's rise and fall capacitance range set to the pin's own rise and fall
    value, so min and max analysis both read the best estimate. Our writer puts each value before its range;
    a range without a value before it in its pin, or a library without any range, fails."""
    values, lines, changed = {}, [], 0
    for number, line in enumerate(text.splitlines(), 1):
        if _PIN.match(line):
            values = {}
        found = _VALUE.match(line)
        if found:
            values[found[1]] = found[2]
        found = _RANGE.match(line)
        if found:
            edge = found[2]
            if edge not in values:
                raise PointError(f"{source}:{number}: {edge}_capacitance_range has no {edge}_capacitance before "
                                 "it in its pin")
            line = f"{found[1]}{edge}_capacitance_range ({values[edge]}, {values[edge]});"
            changed += 1
        lines.append(line)
    if not changed:
        raise PointError(f"{source}: holds no capacitance range")
    return "\n".join(lines) + "\n"
