"""Paths into the IHP SG13G2 kit and the cell facts read from its files."""

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError

from .liberty.writer import STATE_ATTRIBUTES, StateGroup, is_value_text

KIT_NAME = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def corner_lib(self):
        return self.models / "cornerMOSlv.lib"

    @property
    def osdi(self):
        return [self.root / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"]

    @property
    def netlist(self):
        return self.root / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"

    @property
    def lef(self):
        return self.root / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"

    @property
    def liberty_dir(self):
        return self.root / "libs.ref" / LIBRARY / "lib"

    @property
    def typ_liberty(self):
        return self.liberty_dir / f"{LIBRARY}_typ_1p20V_25C.lib"

    @property
    def magic_tech(self):
        return self.root / "libs.tech" / "magic" / f"{KIT_NAME}-extract.tech"

    @property
    def tech_lef(self):
        return self.root / "libs.ref" / LIBRARY / "lef" / "sg13g2_tech.lef"

    @property
    def itf(self):
        return self.root / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


def find_kit(root=None):
    if root is None:
        root = os.environ.get("ISOCHRON_KIT")
    if not root:
        root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / KIT_NAME
    kit = Kit(Path(root))

    for path in [kit.corner_lib, *kit.osdi, kit.netlist, kit.lef, kit.typ_liberty]:
        if not path.is_file():
            raise KitError(f"{path}: kit file is missing (kit root {kit.root})")
    return kit


@lru_cache(maxsize=8)
def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error.strerror})") from None


# LEF cell sizes

@lru_cache(maxsize=4)
def _lef_sizes(path):
    sizes = {}
    macro = None
    for line in _read(path).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            macro = words[1]
            sizes[macro] = None
        elif macro and words[0] == "END" and words[1:2] == [macro]:
            macro = None
        elif macro and words[0] == "SIZE" and sizes[macro] is None:
            try:
                sizes[macro] = (float(words[1]), float(words[3]))
            except (IndexError, ValueError):
                raise KitError(f"{path}: MACRO {macro}: SIZE line does not read as 'SIZE w BY h': {line.strip()}") from None
    return sizes


def cell_area(kit, cell):
    sizes = _lef_sizes(kit.lef)
    if cell not in sizes:
        raise KitError(f"{kit.lef}: no MACRO {cell}")
    if sizes[cell] is None:
        raise KitError(f"{kit.lef}: MACRO {cell} has no SIZE")
    width, height = sizes[cell]
    return round(width * height, 4)


# Liberty cell pins

def _block_end(text, start):
    """Index just past the brace that closes the first brace at or after start."""
    depth = 0
    i = text.index("{", start)
    while i < len(text):
        c = text[i]
        if c == '"':
            i = text.find('"', i + 1)
            if i < 0:
                break
        elif text.startswith("/*", i):
            i = text.find("*/", i + 2)
            if i < 0:
                break
            i += 1
        elif c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    return None


@lru_cache(maxsize=256)
def cell_group(path, cell):
    """The parsed cell group of one cell of a Liberty file, without parsing the rest of it."""
    text = _read(path)
    found = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not found:
        raise KitError(f"{path}: no cell ({cell}) group")
    end = _block_end(text, found.start())
    if end is None:
        raise KitError(f"{path}: cell ({cell}) group is not closed")

    try:
        library = parse_liberty("library (x) {\n" + text[found.start():end] + "\n}\n")
    except (ParserError, AssertionError, ValueError) as error:
        raise KitError(f"{path}: cell ({cell}) does not parse as Liberty ({error})") from None
    return library.get_groups("cell")[0]


@lru_cache(maxsize=256)
def _cell_pins(path, cell):
    group = cell_group(path, cell)
    pins = []
    for pin in group.get_groups("pin"):
        direction = _unquote(pin.get("direction"))
        # Latch nodes of the clock gates are pins with direction internal. They are no ports, so they are left out.
        if direction == "internal":
            continue
        for name in map(_unquote, pin.args):
            if direction not in ("input", "output", "inout"):
                raise KitError(f"{path}: cell {cell}: pin {name}: direction is {direction!r}")
            pins.append((name, direction, _unquote(pin.get("function")), _unquote(pin.get("three_state"))))
    return tuple(pins)


def _unquote(value):
    if value is None:
        return None
    return str(getattr(value, "value", value)).strip('"')


def cell_logic(kit, cell):
    return {name: {"direction": direction, "function": function, "three_state": three_state}
            for name, direction, function, three_state in _cell_pins(kit.typ_liberty, cell)}


# Liberty state groups

# Groups of a cell that hold state which sequential_logic does not read
OTHER_STATE_GROUPS = ("statetable", "ff_bank", "latch_bank")
# An ff needs its clock and next state, a latch its enable and data
STATE_NEEDS = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}


@dataclass(frozen=True)
class KitTiming:
    """One timing group of a kit cell as the kit writes it, without its numbers. tables holds the names
    of its tables in order, such as cell_rise or rise_constraint; timing_sense is None where the
    group has none, as in a constraint group."""
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: tuple
    when: str = None


@dataclass(frozen=True)
class SequentialLogic:
    """A sequential cell's state group, its clock pins, the nextstate_type of each input pin that
    has one as ((pin, type), ...), and every timing group of the cell in the kit's order."""
    state: StateGroup
    clocks: tuple
    nextstate_types: tuple
    timings: tuple

    def nextstate_type(self, pin):
        return dict(self.nextstate_types).get(pin)


def _written(value):
    """An attribute value as the kit writes it: quoted strings keep their quotes."""
    if isinstance(value, (list, tuple)) or value is None:
        return None
    return str(value)


def _state_group(path, cell, group):
    kind = group.group_name
    where = f"{path}: cell {cell}: {kind} group"
    variables = tuple(_unquote(name) for name in group.args)
    if len(variables) != 2 or not all(variables):
        raise KitError(f"{where}: needs two variable names, not ({', '.join(map(str, group.args))})")
    if group.groups:
        raise KitError(f"{where}: holds a {group.groups[0].group_name} group")
    attributes = []
    for attribute in group.attributes:
        value = _written(attribute.value)
        if attribute.name not in STATE_ATTRIBUTES[kind]:
            raise KitError(f"{where}: {attribute.name} is no attribute of {kind}")
        if not is_value_text(value):
            raise KitError(f"{where}: {attribute.name} does not read as one value ({attribute.value!r})")
        if attribute.name in dict(attributes):
            raise KitError(f"{where}: {attribute.name} is given twice")
        attributes.append((attribute.name, value))
    missing = [name for name in STATE_NEEDS[kind] if name not in dict(attributes)]
    if missing:
        raise KitError(f"{where}: has no {' and no '.join(missing)}")
    return StateGroup(kind, variables, tuple(attributes))


@lru_cache(maxsize=64)
def _sequential_logic(path, cell):
    group = cell_group(path, cell)
    _cell_pins(path, cell)  # refuses a pin of an unknown direction
    state = [found for kind in STATE_ATTRIBUTES for found in group.get_groups(kind)]
    others = [found.group_name for kind in OTHER_STATE_GROUPS for found in group.get_groups(kind)]
    if others:
        raise KitError(f"{path}: cell {cell}: holds a {others[0]} group, which is not read")
    if not state:
        return None
    if len(state) > 1:
        raise KitError(f"{path}: cell {cell}: holds {len(state)} state groups "
                       f"({', '.join(found.group_name for found in state)}), not one")
    found = _state_group(path, cell, state[0])

    clocks, nextstate, timings = [], [], []
    for pin in group.get_groups("pin"):
        direction = _unquote(pin.get("direction"))
        if direction == "internal":
            continue
        clock = _unquote(pin.get("clock"))
        if clock not in (None, "true", "false"):
            raise KitError(f"{path}: cell {cell}: pin {_unquote(pin.args[0])}: clock is {clock!r}")
        kind = _unquote(pin.get("nextstate_type"))
        for name in map(_unquote, pin.args):
            if clock == "true":
                clocks.append(name)
            if kind is not None and direction == "input":
                nextstate.append((name, kind))
            for timing in pin.get_groups("timing"):
                timings.append(KitTiming(name, _unquote(timing.get("related_pin")),
                                         _unquote(timing.get("timing_type")) or "combinational",
                                         _unquote(timing.get("timing_sense")),
                                         tuple(table.group_name for table in timing.groups),
                                         _unquote(timing.get("when"))))
    return SequentialLogic(found, tuple(clocks), tuple(nextstate), tuple(timings))


def sequential_logic(kit, cell):
    """The state group, clock pins, nextstate_type and timing groups of a sequential cell in the kit's
    typical Liberty, or None for a cell without an ff or latch group. No numbers are read."""
    return _sequential_logic(kit.typ_liberty, cell)


# SPICE ports

@lru_cache(maxsize=4)
def _netlist_lines(path):
    lines = []
    for line in _read(path).splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return tuple(lines)


def _names_before_parameters(words):
    found = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        found.append(word)
    return found


@lru_cache(maxsize=4)
def _subckts(path):
    found = {}
    for line in _netlist_lines(path):
        words = line.split()
        if words[0].lower() != ".subckt" or len(words) < 2:
            continue
        found.setdefault(words[1].lower(), _names_before_parameters(words[2:]))
    return found


@lru_cache(maxsize=64)
def _devices(path, cell):
    found, inside = [], False
    for line in _netlist_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            if inside:
                return tuple(found)
        elif inside:
            names = _names_before_parameters(words)
            found.append((names[0], tuple(names[1:-1]), names[-1]))
    return None


def subckt_devices(kit, cell):
    """[(instance, nodes, model)] of one cell's subcircuit in the kit netlist."""
    found = _devices(kit.netlist, cell)
    if found is None:
        raise KitError(f"{kit.netlist}: no .subckt {cell}")
    return list(found)


def subckt_ports(kit, cell):
    found = _subckts(kit.netlist)
    if cell.lower() not in found:
        raise KitError(f"{kit.netlist}: no .subckt {cell}")
    return list(found[cell.lower()])
