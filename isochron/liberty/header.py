"""Units and measurement thresholds from a Liberty library header."""

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString, WithUnit

EDGES = ("rise", "fall")

THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}
SLEW_DERATE = 1.0
TIME_UNIT = "1ns"
CAPACITIVE_LOAD_UNIT = (1.0, "pf")
VOLTAGE_UNIT = "1V"
FREE_UNITS = ("current_unit", "pulling_resistance_unit", "leakage_power_unit")

_FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.M)


class HeaderError(ValueError):
    pass


@dataclass(frozen=True)
class Header:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    capacitive_load_unit: tuple
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    source: str

    def input_fraction(self, edge):
        return getattr(self, f"input_threshold_pct_{_edge(edge)}") / 100

    def output_fraction(self, edge):
        return getattr(self, f"output_threshold_pct_{_edge(edge)}") / 100

    def slew_fractions(self, edge):
        edge = _edge(edge)
        return (getattr(self, f"slew_lower_threshold_pct_{edge}") / 100,
                getattr(self, f"slew_upper_threshold_pct_{edge}") / 100)


def _edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return edge


@lru_cache(maxsize=32)
def library_group(path):
    """The library group of a Liberty file, parsed without its cells."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise HeaderError(f"{path}: cannot be read ({error.strerror})") from None

    # Parse only the part before the first cell. Parsing a whole kit file takes seconds.
    first_cell = _FIRST_CELL.search(text)
    if first_cell:
        text = text[:first_cell.start()] + "}\n"

    try:
        group = parse_liberty(text)
    except (ParserError, AssertionError, ValueError) as error:
        raise HeaderError(f"{path}: not a Liberty file ({error})") from None
    if group.group_name != "library":
        raise HeaderError(f"{path}: not a Liberty file (top group is {group.group_name}, not library)")
    return group


def _attribute(path, group, name):
    values = group.get_attributes(name)
    if not values:
        raise HeaderError(f"{path}: attribute {name} is missing")
    if len(values) > 1:
        raise HeaderError(f"{path}: attribute {name} is given {len(values)} times")
    return values[0]


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def _number(path, name, value):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    try:
        return float(_plain(value))
    except ValueError:
        raise HeaderError(f"{path}: attribute {name} is {_plain(value)}, not a number") from None


def _text(path, name, value):
    if isinstance(value, (list, int, float)):
        raise HeaderError(f"{path}: attribute {name} is {value}, not a unit string")
    return _plain(value)


def _require(path, name, found, expected):
    if found != expected:
        raise HeaderError(f"{path}: attribute {name} is {_shown(found)}, expected {_shown(expected)}")


def _shown(value):
    if isinstance(value, float):
        return f"{value:g}"
    if isinstance(value, tuple):
        return "(" + ", ".join(_shown(v) for v in value) + ")"
    return value


def read_header(path):
    path = Path(path)
    group = library_group(path)
    fields = {}

    # Thresholds and derate
    for name, expected in THRESHOLDS.items():
        fields[name] = _number(path, name, _attribute(path, group, name))
        _require(path, name, fields[name], expected)
    name = "slew_derate_from_library"
    fields[name] = _number(path, name, _attribute(path, group, name))
    _require(path, name, fields[name], SLEW_DERATE)

    # Units
    for name, expected in (("time_unit", TIME_UNIT), ("voltage_unit", VOLTAGE_UNIT)):
        fields[name] = _text(path, name, _attribute(path, group, name))
        _require(path, name, fields[name], expected)
    for name in FREE_UNITS:
        fields[name] = _text(path, name, _attribute(path, group, name))

    name = "capacitive_load_unit"
    value = _attribute(path, group, name)
    if not isinstance(value, list) or len(value) != 2:
        raise HeaderError(f"{path}: attribute {name} is {value}, not (scale, unit)")
    fields[name] = (_number(path, name, value[0]), _text(path, name, value[1]).lower())
    _require(path, name, fields[name], CAPACITIVE_LOAD_UNIT)

    return Header(**fields, source=path.name)
