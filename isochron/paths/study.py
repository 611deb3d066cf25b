"""Choosing the pin capacitance definitions on the timed paths: the written value and the two ends of
each range."""

import json
import math
import multiprocessing
import re
from pathlib import Path

from ..arcs import capacitance
from ..arcs.capacitance import CapacitanceError
from ..arcs.chosen import choice
from ..liberty.point import PointError, point_text
from ..liberty.writer import write_atomic
from ..reports import commit
from .gate import ANALYSIS_ALLOWANCE, PATH_DELAY_BOUND, compare, figures
from .library import EDGES, PathError, library_arcs
from .simulate import spice_timing
from .sta import sta_timing

# A written value is kept only if the fanout-1 chain comes within this at every corner.
FANOUT1_BOUND = 0.03

_SLUG = re.compile(r"^(?P<driver>\w+?)_(?P<slew>[\d.]+)ps_(?P<fit>delay|slew|joint)$")


def _label(slug):
    found = _SLUG.match(slug)
    if not found:
        raise PathError(f"candidate library {slug}.lib does not name a driver, slew and fit")
    condition = capacitance.Condition(found["driver"], float(found["slew"]) * 1e-12)
    return capacitance.Definition(condition, found["fit"]).label


def _bench_estimates(summary_path):
    """{definition label: worst ratio of the second bench, read off the capacitor sweep} over every pin and edge."""
    try:
        summary = json.loads(Path(summary_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PathError(f"{summary_path}: cannot be read as a characterisation summary ({error})") from None
    worst = {}
    for cell in summary.get("cells", []):
        if not cell.get("written"):
            raise PathError(f"{summary_path}: {cell['name']} was left out ({cell['error']}), so the study is incomplete")
        for pin in cell.get("pins", []):
            for label, entry in pin["definitions"].items():
                worst[label] = max(worst.get(label, 0.0), entry["bench_estimate"]["ratio"])
    if not worst:
        raise PathError(f"{summary_path}: holds no pin of any definition")
    return worst


def pin_values(library):
    """{"value", "bottom", "top"}: {(cell, pin, edge): farads} of a candidate library's input pins. A
    candidate's range spans the side states of its own definition."""
    found = library_arcs(library)
    values = {"value": {}, "bottom": {}, "top": {}}
    for (cell, pin), written in found.capacitance.items():
        if written is None:
            raise PathError(f"{library}: {cell} pin {pin} has no capacitance")
        ends = found.ranges.get((cell, pin), {"min": written, "max": written})
        for index, edge in enumerate(EDGES):
            values["value"][(cell, pin, edge)] = written[index]
            values["bottom"][(cell, pin, edge)] = ends["min"][index]
            values["top"][(cell, pin, edge)] = ends["max"][index]
    return values


def worst_by_path(found):
    """{analysis: {path: error}}: per path, the start of largest error in size ("point"), the shortest in
    max analysis and the longest in min analysis, and in each analysis the start of largest error in size
    ("max_size", "min_size"), which the gate judges."""
    worst = {"point": {}, "max": {}, "min": {}, "max_size": {}, "min_size": {}}
    for figure in found:
        if figure.analysis == "max" and abs(figure.error) >= abs(worst["point"].get(figure.path, 0.0)):
            worst["point"][figure.path] = figure.error
        size = worst[f"{figure.analysis}_size"]
        if abs(figure.error) >= abs(size.get(figure.path, 0.0)):
            size[figure.path] = figure.error
        pick = min if figure.analysis == "max" else max
        previous = worst[figure.analysis].get(figure.path)
        worst[figure.analysis][figure.path] = figure.error if previous is None else pick(previous, figure.error)
    return worst


def _time_candidate(job):
    library, spice, build = job
    try:
        point = Path(build) / "points" / spice.corner / f"{Path(library).stem}.point.lib"
        write_atomic(point, point_text(Path(library).read_text(), library))
        written = worst_by_path(figures(compare(spice, sta_timing(library, spice, build=build))))
        best = worst_by_path(figures(compare(spice, sta_timing(point, spice, build=build, wanted=("max",)))))
    except (PathError, PointError, OSError) as error:
        return str(error)
    return {"point": best["point"], **{key: written[key] for key in ("max", "min", "max_size", "min_size")}}


def corner_study(corner, study, build="build", corners_file="corners.toml", jobs=1):
    """Per candidate library of one corner: its pin values, the bench estimate and the worst error of
    each path on a copy whose ranges hold the written values (the best estimate), in max analysis
    (the range's top) and in min analysis (its bottom)."""
    folder = Path(study) / corner
    libraries = sorted(folder.glob("*.lib"))
    if not libraries:
        raise PathError(f"{folder}: holds no candidate library")
    bench = _bench_estimates(Path(study) / f"{corner}.json")
    spice = spice_timing(corner, libraries[0], build=build, corners_file=corners_file, jobs=jobs)
    labels = [_label(library.stem) for library in libraries]
    for library, label in zip(libraries, labels):
        if label not in bench:
            raise PathError(f"{library}: no pin figures for the {label} in the summary")
    wanted = [(str(library), spice, build) for library in libraries]
    if jobs > 1:
        with multiprocessing.get_context("spawn").Pool(min(jobs, len(wanted))) as pool:
            timed = pool.map(_time_candidate, wanted, chunksize=1)
    else:
        timed = [_time_candidate(job) for job in wanted]
    rows = {}
    for library, label, paths in zip(libraries, labels, timed):
        if isinstance(paths, str):
            raise PathError(paths)
        rows[label] = {"library": str(library), "paths": paths, "bench": bench[label], "values": pin_values(library)}
    return rows


def _common(studies, corners):
    missing = [corner for corner in corners or () if corner not in studies]
    if missing:
        raise PathError(f"the study holds no results of {', '.join(missing)}")
    labels = set.intersection(*(set(rows) for rows in studies.values()))
    if not labels:
        raise PathError("no candidate definition was timed at every corner")
    return sorted(labels)


def choose(studies, corners=None):
    """(winner, table): the written value. On the copies whose ranges hold the written values, the
    definition with the least worst path error over every corner among those that keep every path
    within the gate, the fanout-1 chain within FANOUT1_BOUND and the second bench within its bound at
    every corner. Where none keeps the fanout-1 chain, the least worst of those that meet the other
    two wins, and its fanout-1 misses stand in the pending list."""
    table = []
    for label in _common(studies, corners):
        worst = max(abs(error) for corner in studies for error in studies[corner][label]["paths"]["point"].values())
        fanout1 = max(abs(studies[corner][label]["paths"]["point"]["fanout1"]) for corner in studies)
        bench = max(studies[corner][label]["bench"] for corner in studies)
        bounded = worst <= PATH_DELAY_BOUND and bench <= 1
        table.append({"definition": label, "worst": worst, "fanout1": fanout1, "bench": bench, "bounded": bounded,
                      "meets": bounded and fanout1 <= FANOUT1_BOUND})
    table.sort(key=lambda row: (row["worst"], row["definition"]))
    kept = [row for row in table if row["meets"]] or [row for row in table if row["bounded"]]
    return (kept[0]["definition"] if kept else None), table


def _mean_value(studies, label, end):
    """The geometric mean of one end's values over every pin, edge and corner, in farads."""
    values = [value for corner in studies for value in studies[corner][label]["values"][end].values()]
    return math.exp(sum(math.log(value) for value in values) / len(values))


def _holds_written(studies, label, end, written):
    """Whether the end lies on its side of the written definition's value at every pin, edge and corner."""
    for corner in studies:
        ends = studies[corner][label]["values"][end]
        values = studies[corner][written]["values"]["value"]
        for key, value in values.items():
            if (end == "top" and ends[key] < value) or (end == "bottom" and ends[key] > value):
                return False
    return True


def choose_ends(studies, written, corners=None):
    """({"bottom": label, "top": label}, {end: table}). The top is the definition of least values with which
    max analysis reads at most ANALYSIS_ALLOWANCE short on every path at every corner, and the bottom the one
    of greatest values with which min analysis reads at most that long; each must keep its analysis within
    the gate and lie on its side of the written value at every pin. Where no definition meets its
    allowance, the one that misses it least among those that meet the rest is taken, and its paths stand
    in the pending list."""
    chosen, tables = {}, {}
    for end, analysis in (("top", "max"), ("bottom", "min")):
        table = []
        for label in _common(studies, corners):
            paths = [studies[corner][label]["paths"] for corner in studies]
            sign = -1 if analysis == "max" else 1
            past = max(sign * error for found in paths for error in found[analysis].values())
            largest = max(abs(error) for found in paths for error in found[f"{analysis}_size"].values())
            bounded = largest <= PATH_DELAY_BOUND and _holds_written(studies, label, end, written)
            table.append({"definition": label, "past": past, "bounded": bounded, "mean": _mean_value(studies, label, end),
                          "meets": bounded and past <= ANALYSIS_ALLOWANCE})
        # Least values first for the top, greatest first for the bottom
        table.sort(key=lambda row: ((row["mean"] if end == "top" else -row["mean"]), row["definition"]))
        kept = [row for row in table if row["meets"]]
        if not kept:
            kept = sorted((row for row in table if row["bounded"]), key=lambda row: (row["past"], row["definition"]))
        chosen[end] = kept[0]["definition"] if kept else None
        tables[end] = table
    return chosen, tables


def fanout1_misses(studies, label):
    """{corner: fanout-1 error} of the corners where the written value misses FANOUT1_BOUND."""
    return {corner: rows[label]["paths"]["point"]["fanout1"] for corner, rows in studies.items()
            if abs(rows[label]["paths"]["point"]["fanout1"]) > FANOUT1_BOUND}


def _in_code(corner):
    """{part: label} of the corner's definitions in the code, or None where the code has none."""
    try:
        found = choice(corner)
    except CapacitanceError:
        return None
    return {"written": found.written.label, "bottom": found.bottom.label, "top": found.top.label}


def code_problems(corner, chosen, ends):
    """The choices of the study at one corner that differ from those in the code."""
    used = _in_code(corner)
    if used is None:
        return [f"the code holds no definitions for {corner}"]
    problems = []
    for part, what, found in (("written", "written value", chosen), ("bottom", "range bottom", ends["bottom"]),
                              ("top", "range top", ends["top"])):
        if found != used[part]:
            problems.append(f"at {corner} the study chose the {found} for the {what}, but the code uses the "
                            f"{used[part]}")
    return problems


def _pct(value):
    return f"{100 * value:+.2f} %"


# Paths whose figures the report shows for each chosen definition, in this order
SHOWN = ("fanout1", "fanout4", "inv_fanout4_50ps", "inv_fanout4_400ps", "load", "large", "enable", "wired_pi",
         "wired_spef")


def _rows_by_label(table):
    return {row["definition"]: row for row in table}


def markdown(results, command):
    """results is {corner: (studies of the corner, written table, written choice, end tables, end choices)}."""
    lines = ["# Pin capacitance definitions", "",
             f"Generated by `{command}` at commit {commit()}. Each candidate library holds the same tables and "
             "differs only in its input pin capacitance, which is the capacitor that reproduces the pin's edge "
             "behind the named driver and input slew, fitted to the 50 % delay, the 20-80 % slew or both. A "
             "candidate's written value is the mean over the pin's sensitising side states and its range spans "
             "them. OpenSTA times the paths of `isochron paths` with each, against one ngspice run a path. At "
             "each corner three definitions are chosen on that corner's paths: the written value, which is our "
             "best estimate, and the bottom and top of every input pin's range, which OpenSTA reads in min and "
             "in max analysis.", "",
             "| corner | written value | range bottom | range top | in the code |", "|---|---|---|---|---|"]
    for corner, (_, _, chosen, _, ends) in results.items():
        used = _in_code(corner)
        same = used is not None and used == {"written": chosen, "bottom": ends["bottom"], "top": ends["top"]}
        lines.append(f"| {corner} | {chosen or 'none'} | {ends['bottom'] or 'none'} | {ends['top'] or 'none'} | "
                     f"{'yes' if same else 'no'} |")
    lines += ["", "## Rules", "",
              "**Written value.** Each candidate is timed on a copy whose ranges hold its written values, in max "
              f"analysis. A definition is kept if every path is within {100 * PATH_DELAY_BOUND:g} %, the "
              f"fanout-1 chain within {100 * FANOUT1_BOUND:g} % and the second bench within its bound (ratio at "
              "most 1, read off the capacitor sweep). The kept definition with the least worst error wins. Where "
              "none keeps the fanout-1 chain, the least worst of those that meet the other two wins, and the "
              "corner stands in `signoff/pending`. A path's figure is its start of largest error in size, "
              "positive when OpenSTA is long.", "",
              f"**Range top.** Each candidate as written, in max analysis, where OpenSTA reads the greatest side "
              f"state of each pin. A definition meets the top if max analysis reads at most "
              f"{100 * ANALYSIS_ALLOWANCE:g} % short on every path, every start of every path stays within the "
              f"{100 * PATH_DELAY_BOUND:g} % gate, and its values lie at or above the written value at every pin. "
              "Of those, the one of least values wins, measured by the geometric mean of its values over every "
              "pin and edge.", "",
              f"**Range bottom.** The mirror of the top, in min analysis: at most {100 * ANALYSIS_ALLOWANCE:g} % "
              "long, within the gate, at or below the written value, and the greatest values win.", "",
              "## The chosen definitions on each path", "",
              "Each start of largest error in size: on the copy that holds the written values in max analysis, "
              "and on the library as written in max analysis for the top and in min analysis for the bottom.", "",
              "| corner | part | definition | " + " | ".join(SHOWN) + " |", "|---|---|---|" + "---|" * len(SHOWN)]
    for corner, (studies, _, chosen, _, ends) in results.items():
        for part, label, key in (("written", chosen, "point"), ("bottom", ends["bottom"], "min_size"),
                                 ("top", ends["top"], "max_size")):
            if label is None:
                continue
            paths = studies[corner][label]["paths"][key]
            lines.append(f"| {corner} | {part} | {label} | " +
                         " | ".join(_pct(paths[name]) if name in paths else "-" for name in SHOWN) + " |")
    for corner, (studies, table, _, tables, _) in results.items():
        tops, bottoms = _rows_by_label(tables["top"]), _rows_by_label(tables["bottom"])
        lines += ["", f"## {corner}", "",
                  "| definition | worst | fanout-1 | bench ratio | kept | top: worst short | top: mean (fF) | "
                  "top: meets | bottom: worst long | bottom: mean (fF) | bottom: meets |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in table:
            label = row["definition"]
            point = studies[corner][label]["paths"]["point"]
            worst_path = max(point, key=lambda name: (abs(point[name]), name))
            top, bottom = tops[label], bottoms[label]

            def meets(end):
                return "yes" if end["meets"] else ("no" if end["bounded"] else "no, gate or written value")

            lines.append(f"| {label} | {_pct(point[worst_path])} ({worst_path}) | {_pct(point['fanout1'])} | "
                         f"{row['bench']:.2f} | {'yes' if row['meets'] else 'no'} | {_pct(-top['past'])} | "
                         f"{top['mean'] * 1e15:.3f} | {meets(top)} | {_pct(bottom['past'])} | "
                         f"{bottom['mean'] * 1e15:.3f} | {meets(bottom)} |")
    return "\n".join(lines) + "\n"
