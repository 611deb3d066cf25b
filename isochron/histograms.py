"""Histograms of the relative error of our Liberty tables, per class of timing group."""

import csv
import json
import math
import re
from pathlib import Path

import numpy as np

from .arcs.logic import SEQUENTIAL
from .liberty import writer
from .liberty.reader import read_library, text
from .reports import commit

# A class is added by naming it here and in classify().
CLASSES = ("single state", "when, one sense", "when, non-unate pin", "default", "three-state", "flip-flop")
# A flop's delay groups form a class of their own, and its constraint groups hold no delay table.
FLOP_TYPES = SEQUENTIAL
CONSTRAINT_TYPES = writer.CONSTRAINT_TYPES | {writer.PULSE_WIDTH}
EDGES_PCT = (-math.inf, -10, -5, -2, -1, -0.5, 0, 0.5, 1, 2, 5, 10, math.inf)
HEADER = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition"}
CHECKS = {"delay": "delay", "slew": "transition"}
KINDS = ("delay", "transition")
EDGES = ("rise", "fall")
REFERENCE = re.compile(r"reference\.(.+)\.csv")


class HistogramError(ValueError):
    pass


# Library classes

def classify(groups):
    """The class of each timing group of one cell, pin and output, given as [(when, sense)]."""
    whens = [(when, sense) for when, sense in groups if when is not None]
    if not whens:
        return ["single state"] * len(groups)
    one_sense = len({sense for _, sense in whens}) == 1
    return [("when, one sense" if one_sense else "when, non-unate pin") if when is not None else "default"
            for when, _ in groups]


def library_classes(path):
    """{(cell, pin, output, when or None): (class, timing types)} for every timing group of the library."""
    library = read_library(path, HistogramError)

    found = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        for pin_group in cell.get_groups("pin"):
            for output in (text(arg) for arg in pin_group.args):
                arcs = {}
                for timing in pin_group.get_groups("timing"):
                    when = text(timing.get("when"))
                    sense = text(timing.get("timing_sense"))
                    timing_type = text(timing.get("timing_type")) or "combinational"
                    related = (text(timing.get("related_pin")) or "").split()
                    where = f"{path}: cell {name} pin {output}"
                    if not related:
                        raise HistogramError(f"{where}: a timing group has no related_pin")
                    if when is not None and sense is None:
                        raise HistogramError(f"{where}: the group from {related[0]} when {when} has no timing_sense")
                    for pin in related:
                        arcs.setdefault(pin, []).append((when, sense, timing_type))

                for pin, groups in arcs.items():
                    groups = [group for group in groups if group[2] not in CONSTRAINT_TYPES]
                    timed = [group for group in groups if not group[2].startswith("three_state")
                             and group[2] not in FLOP_TYPES]
                    classes = iter(classify([(when, sense) for when, sense, _ in timed]))
                    for when, _, timing_type in groups:
                        if timing_type.startswith("three_state"):
                            group_class = "three-state"
                        elif timing_type in FLOP_TYPES:
                            group_class = "flip-flop"
                        else:
                            group_class = next(classes)
                        _, types = found.setdefault((name, pin, output, when), (group_class, set()))
                        types.add(timing_type)

    if not found:
        raise HistogramError(f"{path}: no timing group")
    return found


def split_arc(arc):
    """(pin, output, when or None) of an arc written PIN-OUTPUT or PIN-OUTPUT@WHEN.

    signoff adds ~neg or ~pos to the output where a pin has groups of both senses to it, as the enable
    and disable groups of a three-state output have.
    """
    head, at, when = arc.partition("@")
    head, tilde, sense = head.partition("~")
    parts = head.split("-")
    if len(parts) != 2 or not all(parts) or (at and not when) or (tilde and sense not in ("neg", "pos")):
        return None
    return parts[0], parts[1], when if at else None


# Errors against the kit

def _number(written, name, where):
    try:
        value = float(written)
    except ValueError:
        raise HistogramError(f"{where}: {name} {written!r} is not a number") from None
    if not math.isfinite(value):
        raise HistogramError(f"{where}: {name} {written!r} is not finite")
    return value


def empty_errors():
    return {name: {kind: [] for kind in KINDS} for name in CLASSES}


def reference_corner(path):
    """The corner of signoff's reference CSV. Only the file name gives it, as reference.CORNER.csv."""
    found = REFERENCE.fullmatch(Path(path).name)
    if found is None:
        raise HistogramError(f"{path}: is not named reference.CORNER.csv, so its corner is unknown")
    return found[1]


def kit_errors(path, classes):
    """{class: {kind: [error in %]}} of every row of signoff's reference CSV."""
    try:
        content = Path(path).read_text()
    except OSError as error:
        raise HistogramError(f"{path}: cannot be read ({error.strerror})") from None

    rows = csv.reader(content.splitlines())
    header = next(rows, None)
    if header is None or tuple(field.strip() for field in header) != HEADER:
        raise HistogramError(f"{path}:1: the header must be {','.join(HEADER)}")

    errors = empty_errors()
    seen = set()
    for number, row in enumerate(rows, 2):
        where = f"{path}:{number}"
        if len(row) != len(HEADER):
            raise HistogramError(f"{where}: {len(row)} fields where {len(HEADER)} are expected")
        cell, arc, timing_type, table, index, own, kit = (field.strip() for field in row)
        # A constraint entry is no delay or transition and may be negative; signoff does not judge it.
        if timing_type in CONSTRAINT_TYPES and table in writer.CONSTRAINT_TABLES:
            continue
        own = _number(own, "own_ps", where)
        kit = _number(kit, "kit_ps", where)
        if kit <= 0:
            raise HistogramError(f"{where}: kit_ps {kit:g} is not positive")
        if table not in TABLES:
            raise HistogramError(f"{where}: unknown table {table}")
        parts = split_arc(arc)
        if parts is None:
            raise HistogramError(f"{where}: arc {arc!r} is not PIN-OUTPUT or PIN-OUTPUT@WHEN")
        group = classes.get((cell, *parts))
        if group is None:
            raise HistogramError(f"{where}: {cell} {arc} has no timing group in the library")
        if timing_type not in group[1]:
            raise HistogramError(f"{where}: {cell} {arc} has no {timing_type} group in the library")
        if (cell, arc, timing_type, table, index) in seen:
            raise HistogramError(f"{where}: {cell} {arc} {table} {index} is given twice")
        seen.add((cell, arc, timing_type, table, index))
        errors[group[0]][TABLES[table]].append(100 * (own - kit) / kit)

    if not seen:
        raise HistogramError(f"{path}: no rows")
    return errors


# Errors against ngspice

def ngspice_error(table, least, greatest):
    """Error in % of a table value against the range of ngspice over the group's side states."""
    if table < least:
        return 100 * (table - least) / least
    if table > greatest:
        return 100 * (table - greatest) / greatest
    return 0.0


def ngspice_errors(path, corner, classes):
    """{class: {kind: [error in %]}} of the arc checks of one corner in signoff's report."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise HistogramError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise HistogramError(f"{path}: is not JSON ({error})") from None
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise HistogramError(f"{path}: has no checks.arcs.items") from None

    errors = empty_errors()
    seen = set()
    for item in items:
        if not isinstance(item, dict):
            raise HistogramError(f"{path}: arc item {item!r} is not an object")
        name = str(item.get("name", ""))
        where = f"{path}: item {name}"
        if "table_ps" not in item and "ngspice_ps" not in item:
            continue
        if "table_ps" not in item or "ngspice_ps" not in item:
            raise HistogramError(f"{where}: has only one of table_ps and ngspice_ps")
        parts = name.split("/")
        if len(parts) not in (5, 6) or parts[2] not in CHECKS or parts[4] not in EDGES:
            raise HistogramError(f"{where}: name is not cell/corner/delay|slew/arc/rise|fall[/suffix]")
        if parts[1] != corner:
            continue

        arc = split_arc(parts[3])
        if arc is None:
            raise HistogramError(f"{where}: arc {parts[3]!r} is not PIN-OUTPUT or PIN-OUTPUT@WHEN")
        group = classes.get((parts[0], *arc))
        if group is None:
            raise HistogramError(f"{where}: {parts[0]} {parts[3]} has no timing group in the library")
        if name in seen:
            raise HistogramError(f"{where}: is given twice")
        seen.add(name)

        spread = item["ngspice_ps"]
        if not isinstance(spread, list) or len(spread) != 2:
            raise HistogramError(f"{where}: ngspice_ps is not [least, greatest]")
        table = _number(str(item["table_ps"]), "table_ps", where)
        least, greatest = (_number(str(value), "ngspice_ps", where) for value in spread)
        if not 0 < least <= greatest:
            raise HistogramError(f"{where}: ngspice_ps {spread} is not a positive range")
        errors[group[0]][CHECKS[parts[2]]].append(ngspice_error(table, least, greatest))

    if not seen:
        raise HistogramError(f"{path}: no arc check at corner {corner}")
    return errors


# Binning and markdown

def bin_counts(values):
    """Counts per bin of EDGES_PCT. Bins are half-open [low, high), so a value on an edge is counted in the bin above it."""
    places = np.searchsorted(EDGES_PCT, np.asarray(values, dtype=float), side="right") - 1
    return np.bincount(places, minlength=len(EDGES_PCT) - 1).tolist()


def bin_label(low, high):
    if low == -math.inf:
        return f"below {high:g}"
    if high == math.inf:
        return f"{low:g} and above"
    return f"[{low:g}, {high:g})"


def median(values):
    return float(np.median(values)) if values else None


def median_text(values):
    if not values:
        return "-"
    value = round(median(values), 2)
    return f"{value:+.2f} %" if value else "0.00 %"


def class_section(name, kit, ngspice):
    lines = [f"## {name.capitalize()}", ""]
    every = {source: kinds["delay"] + kinds["transition"] for source, kinds in (("kit", kit), ("ngspice", ngspice))}
    if not every["kit"] and not every["ngspice"]:
        return lines + ["This class has no entries.", ""]

    lines += ["| against | entries | median | delay entries | delay median | transition entries | transition median |",
              "|---|---|---|---|---|---|---|"]
    for label, source, kinds in (("kit tables", "kit", kit), ("ngspice", "ngspice", ngspice)):
        lines.append(f"| {label} | {len(every[source])} | {median_text(every[source])} | "
                     + " | ".join(f"{len(kinds[kind])} | {median_text(kinds[kind])}" for kind in KINDS) + " |")

    lines += ["", "| error (%) | kit tables | ngspice |", "|---|---|---|"]
    for low, high, kit_count, ngspice_count in zip(EDGES_PCT, EDGES_PCT[1:], bin_counts(every["kit"]),
                                                   bin_counts(every["ngspice"])):
        lines.append(f"| {bin_label(low, high)} | {kit_count} | {ngspice_count} |")
    return lines + [""]


def histograms_markdown(kit, ngspice, command, revision, corner):
    lines = [f"# Table error by timing group class at {corner}", "",
             f"Generated by `{command}` at commit {revision}. Every entry of our delay and transition tables is compared "
             "with the same entry of the kit's tables, as (own - kit) / kit. Every arc check of signoff compares one "
             "table value with ngspice over the side states that the group allows, and counts as 0 when the value lies "
             "within that range, else relative to the nearer end.", "",
             "A group is *single state* when its pin has no `when` group. The `when` groups of a pin are *one sense* "
             "when they all have the same timing_sense and *non-unate pin* otherwise, and a group without `when` "
             "beside them is the *default*. The enable and disable groups of a three-state output are "
             "*three-state*, and signoff simulates the enable groups only. signoff loads a three-state output "
             "without the declared capacitance that our index adds (design review T14), so its checks of those "
             "outputs, here in the three-state and single state classes, compare our tables with a heavier load "
             "than the table point. The clock-to-output, clear and preset groups of a flip-flop are *flip-flop*. "
             "Setup and hold entries are not binned, because they are no delay or transition.", ""]
    for name in CLASSES:
        lines += class_section(name, kit[name], ngspice[name])
    return "\n".join(lines).rstrip("\n") + "\n"


def histograms(corner, csv_path, signoff, lib):
    found = reference_corner(csv_path)
    if found != corner:
        raise HistogramError(f"{csv_path}: holds the reference of corner {found}, but {corner} was asked for")

    classes = library_classes(lib)
    kit = kit_errors(csv_path, classes)
    ngspice = ngspice_errors(signoff, corner, classes)
    command = f"isochron histograms --corner {corner} --csv {csv_path} --signoff {signoff} --lib {lib}"
    return histograms_markdown(kit, ngspice, command, commit(), corner)
