"""isochron ring and isochron ring-report: the predicted period at a corner and the period table."""

import csv
import io
import json
import sys
from pathlib import Path

from ..corners import load_corner, shipped_combinations
from ..kit import KitError, find_kit
from ..liberty.header import HeaderError, read_header
from ..liberty.writer import write_atomic
from ..paths.library import LibraryArcs, PathError
from ..reports import commit, pending_rows
from ..spice.bench import Bench
from ..spice.session import Session
from ..wires.layers import LayerError, corner_layers, variant_of
from ..wires.wireload import WireLoadError
from ..liberty.point import PointError, point_text
from ..paths.sta import ANALYSES
from .ring import (LAYER, RING_BOUND, ROUTES, STAGES, RingError, bracket, pin_capacitances, period_error, ring_arcs,
                   ring_path, spice_ring, sta_ring, stage_rows, wire_length, worst_stage)

BRACKET_PREFIX = "isochron:ring:bracket/"


def _timed(library, arcs, layers, length, folder, analysis="max"):
    found = LibraryArcs(Path(library).stem, (), (), (), (), *pin_capacitances(library, arcs))
    return {route: sta_ring(library, ring_path(arcs, layers, length, route), found, Path(folder) / route, analysis)
            for route in ROUTES}


def point_library(library, folder):
    """The build copy of the library with every range at its written value, which the prediction times."""
    try:
        copy = point_text(Path(library).read_text(), library)
    except OSError as error:
        raise RingError(f"{library}: cannot be read ({error.strerror})") from None
    except PointError as error:
        raise RingError(str(error)) from None
    target = Path(folder) / f"{Path(library).stem}.point.lib"
    write_atomic(target, copy)
    return target


def kit_library(kit, corner):
    """The kit's own library of a shipped corner, or None."""
    for mos, vdd, temp, name in shipped_combinations(kit):
        if mos == corner.mos and abs(vdd - corner.vdd) < 1e-6 and abs(temp - corner.temp) < 1e-6:
            return kit.liberty_dir / name
    return None


def ring_summary(corner_name, library, model, build="build", corners_file="corners.toml"):
    kit = find_kit()
    corner = load_corner(corners_file, kit, corner_name)
    header = read_header(kit.typ_liberty)
    layers = corner_layers(kit, corner)
    length = wire_length(model)
    arcs = ring_arcs(kit, library)
    folder = Path(build) / "ring" / corner.name
    timed = _timed(point_library(library, folder), arcs, layers, length, folder / "sta")
    written = {analysis: _timed(library, arcs, layers, length, folder / f"sta_{analysis}", analysis)
               for analysis in ANALYSES}
    bench = Bench(kit, folder / "spice", None, "ring")
    path = ring_path(arcs, layers, length, "pi")
    spice = spice_ring(bench, kit, corner, header, path, timed["pi"].period)
    brackets = {route: bracket(written["min"][route].period, written["max"][route].period, spice.period)
                for route in ROUTES}
    shipped = kit_library(kit, corner)
    reference = None
    if shipped is not None:
        theirs = _timed(shipped, ring_arcs(kit, shipped), layers, length, folder / "kit")
        reference = {"library": shipped.name, **{route: theirs[route].period for route in ROUTES},
                     "error": period_error(theirs["pi"].period, spice.period)}
    rows = stage_rows(timed["pi"].stages, spice.stages)
    errors = {route: period_error(timed[route].period, spice.period) for route in ROUTES}
    return {
        "corner": corner.name, "mos": corner.mos, "vdd": corner.vdd, "temp": corner.temp, "role": corner.role,
        "extrapolated": corner.extrapolated, "rc": corner.rc, "variant": variant_of(corner), "library": str(library),
        "commit": commit(), "ngspice": Session.version_name(bench.version), "layer": LAYER, "wire_um": length,
        "stages": [f"{cell} {pin}" + (f" ({' '.join(f'{name}={level}' for name, level in tied.items())})" if tied else "")
                   for cell, pin, tied in STAGES],
        "sta": {route: {"period": found.period, "loops": found.loops, "slews": found.slews, "passes": found.passes}
                for route, found in timed.items()},
        "spice": {"period": spice.period, "periods": spice.periods, "window": spice.window, "runs": spice.runs,
                  "seconds": spice.seconds},
        "bracket": brackets,
        "errors": errors, "bound": RING_BOUND, "passed": all(abs(error) <= RING_BOUND for error in errors.values()),
        "stage_rows": rows, "worst_stage": worst_stage(rows), "kit": reference,
    }


def printed(result):
    lines = [f"{result['corner']}: ring of {len(result['stages'])} stages, {result['wire_um']:.3g} um of "
             f"{result['layer']} a stage"]
    for route in ROUTES:
        lines.append(f"  OpenSTA by {route}: {result['sta'][route]['period'] * 1e12:.2f} ps "
                     f"({100 * result['errors'][route]:+.2f} %)")
    lines.append(f"  ngspice: {result['spice']['period'] * 1e12:.2f} ps, {1e-6 / result['spice']['period']:.1f} MHz")
    if result["kit"]:
        lines.append(f"  the kit's {result['kit']['library']}: {result['kit']['pi'] * 1e12:.2f} ps "
                     f"({100 * result['kit']['error']:+.2f} %)")
    for route in ROUTES:
        found = result["bracket"][route]
        lines.append(f"  written library by {route}: min analysis {found['min'] * 1e12:.2f} ps, max analysis "
                     f"{found['max'] * 1e12:.2f} ps, ngspice " + ("inside" if found["inside"] else "OUTSIDE"))
    worst = result["worst_stage"]
    lines.append(f"  worst stage {worst['stage']} {worst['edge']}: {100 * worst['error']:+.2f} %")
    lines.append(f"{result['corner']}: " + ("pass" if result["passed"] else "FAIL") +
                 f" against a bound of {100 * result['bound']:g} %")
    return "\n".join(lines)


def bracket_problems(result, listed, pending="the pending list"):
    """A corner whose ngspice period lies outside a route's bracket must stand in the list with that period,
    and a listed corner must still lie outside. listed is {key: reason}."""
    key = f"{BRACKET_PREFIX}{result['corner']}"
    outside = [route for route in ROUTES if not result["bracket"][route]["inside"]]
    period = f"{result['spice']['period'] * 1e12:.2f} ps"
    if outside and key not in listed:
        return [f"the ngspice period {period} lies outside the bracket by {' and '.join(outside)} at "
                f"{result['corner']}, and {key} does not stand in {pending}"]
    if outside and period not in listed[key]:
        return [f"{key} in {pending} does not give the ngspice period of this run, {period}"]
    if not outside and key in listed:
        return [f"{key} stands in {pending}, but the ngspice period lies inside the bracket there"]
    return []


def ring_command(arguments):
    if arguments.json:
        Path(arguments.json).unlink(missing_ok=True)
    try:
        listed, problems = pending_rows(arguments.pending)
        result = ring_summary(arguments.corner, arguments.lib, arguments.wire_load, arguments.build, arguments.corners)
    except (RingError, PathError, KitError, HeaderError, LayerError, WireLoadError, OSError) as error:
        print(f"isochron ring: {error}", file=sys.stderr)
        return 2
    result["command"] = f"isochron ring --corner {arguments.corner} --lib {arguments.lib}"
    if arguments.json:
        write_atomic(arguments.json, json.dumps(result, indent=1) + "\n")
    print(printed(result))
    problems += bracket_problems(result, dict(listed), arguments.pending)
    for problem in problems:
        print(f"isochron ring: {problem}", file=sys.stderr)
    return 0 if result["passed"] and not problems else 1


# Period table

COLUMNS = ("corner", "mos", "vdd_v", "temp_c", "extrapolated", "rc", "sta_pi_ps", "sta_spef_ps", "ngspice_ps",
           "error_pi_pct", "error_spef_pct", "frequency_mhz", "kit_sta_ps", "kit_error_pct", "measured_mhz",
           "min_pi_ps", "max_pi_ps", "inside_pi", "min_spef_ps", "max_spef_ps", "inside_spef")
# The table in reports/ring_period.md; the bracket has a table of its own there
TABLE_COLUMNS = COLUMNS[:15]
BRACKET_COLUMNS = ("corner", "ngspice_ps") + COLUMNS[15:]


def _load(path):
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RingError(f"{path}: cannot be read as a ring result ({error})") from None
    for key in ("corner", "sta", "spice", "errors", "stage_rows", "passed", "command", "commit", "bracket"):
        if key not in result:
            raise RingError(f"{path}: no '{key}' in the ring result")
    return result


def table_rows(results):
    rows = []
    for result in results:
        kit = result.get("kit")
        rows.append({"corner": result["corner"], "mos": result["mos"], "vdd_v": f"{result['vdd']:.2f}",
                     "temp_c": f"{result['temp']:g}", "extrapolated": "yes" if result["extrapolated"] else "no",
                     "rc": result["rc"], "sta_pi_ps": f"{result['sta']['pi']['period'] * 1e12:.2f}",
                     "sta_spef_ps": f"{result['sta']['spef']['period'] * 1e12:.2f}",
                     "ngspice_ps": f"{result['spice']['period'] * 1e12:.2f}",
                     "error_pi_pct": f"{100 * result['errors']['pi']:+.2f}",
                     "error_spef_pct": f"{100 * result['errors']['spef']:+.2f}",
                     "frequency_mhz": f"{1e-6 / result['spice']['period']:.1f}",
                     "kit_sta_ps": f"{kit['pi'] * 1e12:.2f}" if kit else "",
                     "kit_error_pct": f"{100 * kit['error']:+.2f}" if kit else "", "measured_mhz": "",
                     **{f"{end}_{route}_ps": f"{result['bracket'][route][end] * 1e12:.2f}"
                        for route in ROUTES for end in ANALYSES},
                     **{f"inside_{route}": "yes" if result["bracket"][route]["inside"] else "no" for route in ROUTES}})
    return rows


def csv_text(results):
    out = io.StringIO()
    writer = csv.DictWriter(out, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(table_rows(results))
    return out.getvalue()


def markdown(results, command):
    first = results[0]
    lines = ["# Ring period", "",
             f"Generated by `{command}` at commit {commit()} from the JSON results of `isochron ring`, whose own "
             "commits are given per corner below.", "",
             f"The ring has {len(first['stages'])} inverting stages: " + ", ".join(f"`{stage}`" for stage in first["stages"])
             + f". Every stage drives a {first['layer']} wire of the wire-load model's fanout-1 length "
             f"({first['wire_um']:.3g} um) at the corner's RC. OpenSTA times the ring cut at the first stage's input, "
             "with the cut net driving a copy of the first stage, the tied pins under case analysis and the input "
             "slews iterated until they equal the slews that come round; the period is the rising-start loop delay "
             "plus the falling-start one. It reads the wires once as our pi and Elmore delays and once as SPEF. "
             f"ngspice runs the closed ring from the kit's transistor netlists for {15} periods after a kick from "
             "alternating rails, with each wire as segments, and takes the mean of the last 10. The error is "
             f"OpenSTA against ngspice and must stay within {100 * first['bound']:g} % at every corner. The kit's column "
             "times the same ring with the kit's own library in max analysis where the kit ships the corner.", "",
             "The predicted period is timed on a copy of our library in the build folder whose capacitance ranges "
             "are set to the written values, because the ranges bound and the prediction is our best estimate.", "",
             "| corner | MOS | VDD (V) | T (C) | extrapolated | RC | STA by pi (ps) | STA by SPEF (ps) | ngspice (ps) | "
             "error by pi | error by SPEF | frequency (MHz) | kit's STA (ps) | kit's error | measured (MHz) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in table_rows(results):
        lines.append("| " + " | ".join(row[column] + (" %" if column.endswith("pct") and row[column] else "")
                                         for column in TABLE_COLUMNS) + " |")
    lines += ["", "The measured column is left for the frequencies read on the shuttle's dies.", "",
              "## Bracket", "",
              "The library as written times the same ring in min and in max analysis, which read the least and the "
              "greatest value of each capacitance range. The two periods bracket what a setup and a hold check "
              "assume, and the ngspice period should lie between them. A corner where it does not stands in "
              "`signoff/pending` with the figures.", "",
              "| corner | ngspice (ps) | min analysis by pi (ps) | max analysis by pi (ps) | inside by pi | "
              "min analysis by SPEF (ps) | max analysis by SPEF (ps) | inside by SPEF |",
              "|---|---|---|---|---|---|---|---|"]
    for row in table_rows(results):
        lines.append("| " + " | ".join(row[column] for column in BRACKET_COLUMNS) + " |")
    for result in results:
        worst = result["worst_stage"]
        lines += ["", f"## {result['corner']}", "",
                  f"Run by `{result['command']}` at commit {result['commit']}, with {result['ngspice']}. OpenSTA's input "
                  f"slews settled in {result['sta']['pi']['passes']} passes. Each stage's delay runs from the 50 % "
                  "crossing of the previous stage's output to its own, so it holds the wire in front of it; ngspice's "
                  "is read over one settled period. The worst stage is "
                  f"{worst['stage']} ({worst['edge']}), {100 * worst['error']:+.2f} %.", "",
                  "| stage | cell | output edge | OpenSTA (ps) | ngspice (ps) | error |", "|---|---|---|---|---|---|"]
        for row in result["stage_rows"]:
            lines.append(f"| {row['stage']} | {result['stages'][row['stage'] - 1]} | {row['edge']} | "
                         f"{row['sta'] * 1e12:.2f} | {row['spice'] * 1e12:.2f} | {100 * row['error']:+.2f} % |")
    return "\n".join(lines) + "\n"


def ring_report_command(arguments):
    try:
        results = [_load(path) for path in arguments.json]
    except RingError as error:
        print(f"isochron ring-report: {error}", file=sys.stderr)
        return 2
    command = f"isochron ring-report --json {' '.join(arguments.json)}"
    write_atomic(arguments.out, markdown(results, command))
    write_atomic(arguments.csv, csv_text(results))
    print(markdown(results, command))
    return 0 if all(result["passed"] for result in results) else 1
