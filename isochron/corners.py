"""Process, supply and temperature corners, checked against the kit's own libraries."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .kit import LIBRARY, KitError
from .liberty.header import HeaderError, library_group

MOS_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
RC_CORNERS = ("nominal", "high", "low")
ROLES = ("reference", "new")
PROCESS_WORDS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}
FIELDS = {"name": str, "mos": str, "vdd": float, "temp": float, "rc": str, "role": str}

# Temperature span of the shipped libraries
COLDEST = -40.0
HOTTEST = 125.0

# Closer than this to a shipped library, a new corner only repeats it
VOLTAGE_MATCH = 0.001
TEMPERATURE_MATCH = 0.5
# Float subtraction can put an exact 1 mV step a hair above 0.001, so the limits get this much slack.
SLACK = 1e-9


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    vdd: float
    temp: float
    rc: str
    role: str

    @property
    def extrapolated(self):
        return self.temp < COLDEST or self.temp > HOTTEST


# Shipped libraries

def _operating_point(path):
    try:
        group = library_group(path)
    except HeaderError as error:
        raise KitError(str(error)) from None

    conditions = group.get_groups("operating_conditions")
    if len(conditions) > 1:
        default = group.get("default_operating_conditions")
        conditions = [c for c in conditions if c.args and str(c.args[0]) == str(default)]
    if len(conditions) != 1:
        raise KitError(f"{path}: no single operating_conditions group")

    point = []
    for name in ("voltage", "temperature"):
        value = conditions[0].get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{path}: operating_conditions {name} is {value}, not a number")
        point.append(float(value))
    return tuple(point)


def shipped_combinations(kit):
    prefix = f"{LIBRARY}_"
    found = []
    for path in sorted(kit.liberty_dir.glob(f"{prefix}*.lib")):
        word = path.name[len(prefix):].split("_")[0]
        if word not in PROCESS_WORDS:
            raise KitError(f"{path}: process word '{word}' is none of {', '.join(PROCESS_WORDS)}")
        vdd, temp = _operating_point(path)
        found.append((PROCESS_WORDS[word], vdd, temp, path.name))
    return found


@lru_cache(maxsize=4)
def _lib_sections(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error.strerror})") from None
    sections = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            sections.add(words[1].lower())
    return frozenset(sections)


# Corner file

def _syntax_error(file, text, error):
    found = re.search(r"line (\d+)", str(error))
    lines = text.splitlines()
    if found and 0 < int(found.group(1)) <= len(lines):
        return CornerError(f"{file}: not valid TOML ({error}) in '{lines[int(found.group(1)) - 1].strip()}'")
    return CornerError(f"{file}: not valid TOML ({error})")


def _read_field(where, row, name):
    if name not in row:
        raise CornerError(f"{where}: field '{name}' is missing")
    value = row[name]
    if FIELDS[name] is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CornerError(f"{where}: field '{name}' is {value!r}, not a number")
        if not math.isfinite(value):
            raise CornerError(f"{where}: field '{name}' is {value}, not a finite number")
        return float(value)
    if not isinstance(value, str):
        raise CornerError(f"{where}: field '{name}' is {value!r}, not a string")
    return value


def _check_choice(where, name, value, allowed):
    if value not in allowed:
        raise CornerError(f"{where}: field '{name}' is '{value}', not one of {', '.join(allowed)}")


def _corner(file, index, row, kit, shipped):
    if not isinstance(row, dict):
        raise CornerError(f"{file}: corner #{index} is not a table")
    name = row.get("name")
    where = f"{file}: corner '{name}'" if isinstance(name, str) and name else f"{file}: corner #{index}"

    for key in row:
        if key not in FIELDS:
            raise CornerError(f"{where}: field '{key}' is not known (known fields: {', '.join(FIELDS)})")
    values = {key: _read_field(where, row, key) for key in FIELDS}
    if not values["name"]:
        raise CornerError(f"{where}: field 'name' is empty")
    corner = Corner(**values)

    _check_choice(where, "mos", corner.mos, MOS_SECTIONS)
    if corner.mos not in _lib_sections(kit.corner_lib):
        raise CornerError(f"{where}: field 'mos' is '{corner.mos}', which {kit.corner_lib} has no .LIB section for")
    if corner.vdd <= 0:
        raise CornerError(f"{where}: field 'vdd' is {corner.vdd:g}, not positive")
    _check_choice(where, "rc", corner.rc, RC_CORNERS)
    _check_choice(where, "role", corner.role, ROLES)

    if corner.role != "reference":
        for mos, vdd, temp, library in shipped:
            if (mos == corner.mos and abs(vdd - corner.vdd) <= VOLTAGE_MATCH + SLACK
                    and abs(temp - corner.temp) <= TEMPERATURE_MATCH + SLACK):
                raise CornerError(f"{where}: field 'role' is '{corner.role}', but {mos} at {vdd:g} V "
                                  f"and {temp:g} C is shipped as {library}")
    return corner


def load_corner(path, kit, name):
    """One corner of the file by name; an unknown name is refused with the known ones."""
    corners = load_corners(path, kit)
    if name not in corners:
        raise CornerError(f"{os.fspath(path)}: no corner named {name} (known: {', '.join(corners)})")
    return corners[name]


def load_corners(path, kit):
    file = os.fspath(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CornerError(f"{file}: cannot be read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise _syntax_error(file, text, error) from None

    for key in data:
        if key != "corner":
            raise CornerError(f"{file}: key '{key}' is not known, the file holds [[corner]] tables only")
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise CornerError(f"{file}: no [[corner]] tables")

    shipped = shipped_combinations(kit)
    corners = {}
    for index, row in enumerate(rows, 1):
        corner = _corner(file, index, row, kit, shipped)
        if corner.name in corners:
            raise CornerError(f"{file}: corner '{corner.name}': field 'name' is used by an earlier corner")
        corners[corner.name] = corner
    return corners
