"""The rings of rings.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

RINGS_FILE = Path(__file__).resolve().parents[2] / "rings.toml"
_STAGE_KEYS = {"cell", "pin", "tied"}


class RingFileError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    name: str
    stages: tuple     # ((cell, pin, {tied pin: level}), ...)


def _stage(where, entry):
    if not isinstance(entry, dict):
        raise RingFileError(f"{where}: a stage must be a table with cell, pin and tied")
    unknown = set(entry) - _STAGE_KEYS
    if unknown:
        raise RingFileError(f"{where}: key '{sorted(unknown)[0]}' is not known (known: cell, pin, tied)")
    cell, pin, tied = entry.get("cell"), entry.get("pin"), entry.get("tied", {})
    if not isinstance(cell, str) or not cell or not isinstance(pin, str) or not pin:
        raise RingFileError(f"{where}: cell and pin must be names")
    if not isinstance(tied, dict):
        raise RingFileError(f"{where}: tied must be a table of pins and levels")
    for name, level in tied.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise RingFileError(f"{where}: tied pin {name} = {level!r} is not 0 or 1")
    if pin in tied:
        raise RingFileError(f"{where}: pin {pin} both switches and is tied")
    return cell, pin, dict(tied)


def read_rings(path=RINGS_FILE):
    """{name: Ring} in the file's order. Cells and inversion are checked against the kit by ring_arcs."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise RingFileError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RingFileError(f"{path}: not valid TOML ({error})") from None
    unknown = set(data) - {"ring"}
    if unknown:
        raise RingFileError(f"{path}: key '{sorted(unknown)[0]}' is not known (known: ring)")
    entries = data.get("ring")
    if not isinstance(entries, list) or not entries:
        raise RingFileError(f"{path}: no [[ring]]")

    rings = {}
    for number, entry in enumerate(entries, 1):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name or any(character.isspace() or character == "/" for character in name):
            raise RingFileError(f"{path}: ring {number} has no name of one word")
        where = f"{path}: ring {name}"
        if name in rings:
            raise RingFileError(f"{where} is given twice")
        unknown = set(entry) - {"name", "stages"}
        if unknown:
            raise RingFileError(f"{where}: key '{sorted(unknown)[0]}' is not known (known: name, stages)")
        stages = entry.get("stages")
        if not isinstance(stages, list) or not stages:
            raise RingFileError(f"{where}: no stages")
        if len(stages) < 3 or len(stages) % 2 == 0:
            raise RingFileError(f"{where}: {len(stages)} stages; a ring of inverting stages oscillates only with an "
                                "odd count of three or more")
        rings[name] = Ring(name, tuple(_stage(f"{where}, stage {index}", stage)
                                       for index, stage in enumerate(stages, 1)))
    return rings


def pick(rings, names, path=RINGS_FILE):
    """The rings named, in the order given; every ring when names is empty."""
    if not names:
        return list(rings.values())
    missing = [name for name in names if name not in rings]
    if missing:
        raise RingFileError(f"{path}: no ring {missing[0]} (rings: {', '.join(rings)})")
    return [rings[name] for name in names]
