"""Commit label, library budget and the pending list's own check."""

import json
import subprocess
from pathlib import Path

from .liberty.writer import write_atomic

GATE_KEYS = ("sg13g2:reference", "isochron:gate:")
# Bytes a committed library may hold
LIBRARY_BUDGET = 300_000
GATE_ITEMS = ("/delay/", "/slew/")


def commit():
    """HEAD, marked when a tracked file differs from it. The reports folder is left out of that test,
    because the reports of one run are written one after another, and the first one written would
    otherwise mark every later one."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ":(top)",
                                ":(top,exclude)reports"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return head + (" with local changes" if dirty.strip() else "")


def oversized(paths, limit=LIBRARY_BUDGET):
    """A line for each library past the budget; a missing file fails too."""
    problems = []
    for path in paths:
        try:
            size = Path(path).stat().st_size
        except OSError as error:
            problems.append(f"{path}: cannot be read ({error.strerror})")
            continue
        if size > limit:
            problems.append(f"{path}: {size} bytes, past the budget of {limit} bytes")
    return problems


def pending_rows(path):
    """[(key, reason)] of the list, refusing rows that cannot stand on it."""
    rows, problems = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reason = reason.strip()
        if len(reason.split()) < 3:
            problems.append(f"{path}:{number}: {key} needs a reason of three words or more")
        # A signoff arcs item may stand open only where signoff itself is wrong, and then our own
        # unseen-point runs and paths stand in for it.
        arcs_item = key.startswith("sg13g2:arcs:") and any(part in key for part in GATE_ITEMS)
        if key.startswith(GATE_KEYS) or arcs_item and not reason.startswith("tool:"):
            problems.append(f"{path}:{number}: {key} is an accuracy gate, which never stands on the pending list")
        rows.append((key, reason))
    return rows, problems


def left_out_keys(summary_path):
    """(pending keys of the groups that a characterisation summary left out, its (cell, corner) pairs)."""
    try:
        summary = json.loads(Path(summary_path).read_text())
        corner = summary["corner"]
        keys, built = set(), set()
        for cell in summary["cells"]:
            built.add((cell["name"], corner))
            for group in cell["groups"]:
                if not group["written"]:
                    keys.add(group.get("left_out_by")
                             or f"isochron:arc:{cell['name']}/{corner}/{group['pin']}->{group['output']}/{group['kind']}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{summary_path}: cannot be read as a characterisation summary ({error})") from None
    return keys, built


def left_out_problems(rows, summaries):
    """A group that a summary left out must stand in the list, and a listed group of a cell and
    corner that a summary built must still be left out."""
    listed = {key for key, _ in rows}
    problems, left_out, built = [], set(), set()
    for path in summaries:
        keys, cells = left_out_keys(path)
        problems += [f"{path}: {key} was left out and does not stand in the pending list"
                     for key in sorted(keys - listed)]
        left_out |= keys
        built |= cells
    for key in sorted(listed - left_out):
        if key.startswith("isochron:arc:"):
            cell, corner = key[len("isochron:arc:"):].split("/")[:2]
            if (cell, corner) in built:
                problems.append(f"{key} stands in the pending list, but the run of {cell} at {corner} wrote it")
    return problems


def signoff_figures(path):
    if not Path(path).is_file():
        return {}
    return json.loads(Path(path).read_text()).get("figures", {})


def write(path, text):
    write_atomic(path, text)
