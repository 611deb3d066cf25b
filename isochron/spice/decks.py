"""Deck templates and the files they reach."""

import hashlib
import re
from functools import lru_cache
from pathlib import Path

TEMPLATES = Path(__file__).parent / "decks"

# Tight time-step control, as the sign-off's own benches use, so both see the same edges.
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"


def render(template, **fields):
    return (TEMPLATES / template).read_text().format(**fields)


def pwl_command(source, times, volts):
    points = " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, volts))
    return f"alter @{source}[pwl] = [ {points} ]"


def node(pin):
    return re.sub(r"\W", "_", pin.lower())


@lru_cache(maxsize=None)
def _file_digest(path, stamp, size):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_digest(path):
    path = Path(path).resolve()
    status = path.stat()
    return _file_digest(str(path), status.st_mtime_ns, status.st_size)


_REACH = re.compile(r"^\s*\.(lib|include|inc)\s+[\"']?([^\"'\s]+)[\"']?", re.I | re.M)


def reached_files(text, folder):
    """Every model or netlist file that a deck reaches through nested .lib and .include lines."""
    found = []
    queue = [(text, Path(folder))]
    while queue:
        body, base = queue.pop()
        for _, name in _REACH.findall(body):
            path = Path(name) if Path(name).is_absolute() else base / name
            if not path.is_file():
                continue
            path = path.resolve()
            if path in found:
                continue
            found.append(path)
            queue.append((path.read_text(errors="replace"), path.parent))
    return sorted(found)
