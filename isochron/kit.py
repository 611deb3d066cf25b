"""Paths into the IHP SG13G2 kit and the cell facts read from its files."""

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError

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
