"""isochron ring and isochron ring-report: the predicted period at a corner and the period table."""

import csv
import io
import json
import sys
from pathlib import Path

from ..corners import load_corner, load_corners, shipped_combinations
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
from .history import HistoryError, history_run, worst_history
from .ring import (AVERAGED, LAYER, OPTIONS, PERIODS, RING_BOUND, ROUTES, RingError, bracket, pin_capacitances, period_error, ring_arcs,
                   ring_path, spice_ring, sta_ring, stage_names, stage_rows, wire_length, worst_stage)
from .rings import RingFileError, pick, read_rings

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


def ring_summary(corner_name, library, model, ring, build="build", corners_file="corners.toml"):
    kit = find_kit()
    corner = load_corner(corners_file, kit, corner_name)
    header = read_header(kit.typ_liberty)
    layers = corner_layers(kit, corner)
    length = wire_length(model)
    arcs = ring_arcs(kit, ring, library)
    folder = Path(build) / "ring" / corner.name / ring.name
    timed = _timed(point_library(library, folder), arcs, layers, length, folder / "sta")
    written = {analysis: _timed(library, arcs, layers, length, folder / f"sta_{analysis}", analysis)
               for analysis in ANALYSES}
    bench = Bench(kit, folder / "spice", None, "ring")
    path = ring_path(arcs, layers, length, "pi")
    spice = spice_ring(bench, kit, corner, header, path, timed["pi"].period)
    history = history_run(bench, kit, corner, header, path, spice, OPTIONS)
    brackets = {route: bracket(written["min"][route].period, written["max"][route].period, spice.period)
                for route in ROUTES}
    shipped = kit_library(kit, corner)
    reference = None
    if shipped is not None:
        theirs = _timed(shipped, ring_arcs(kit, ring, shipped), layers, length, folder / "kit")
        reference = {"library": shipped.name, **{route: theirs[route].period for route in ROUTES},
                     "error": period_error(theirs["pi"].period, spice.period)}
    rows = stage_rows(timed["pi"].stages, spice.stages)
    errors = {route: period_error(timed[route].period, spice.period) for route in ROUTES}
    return {
        "ring": ring.name, "corner": corner.name, "mos": corner.mos, "vdd": corner.vdd, "temp": corner.temp, "role": corner.role,
        "extrapolated": corner.extrapolated, "rc": corner.rc, "variant": variant_of(corner), "library": str(library),
        "commit": commit(), "ngspice": Session.version_name(bench.version), "layer": LAYER, "wire_um": length,
        "stages": stage_names(ring),
        "sta": {route: {"period": found.period, "loops": found.loops, "slews": found.slews, "passes": found.passes}
                for route, found in timed.items()},
        "spice": {"period": spice.period, "periods": spice.periods, "window": spice.window, "runs": spice.runs,
                  "seconds": spice.seconds},
        "bracket": brackets,
        "errors": errors, "bound": RING_BOUND, "passed": all(abs(error) <= RING_BOUND for error in errors.values()),
        "stage_rows": rows, "worst_stage": worst_stage(rows), "kit": reference, "history": history,
    }


def printed(result):
    lines = [f"{result['corner']}: ring {result['ring']} of {len(result['stages'])} stages, {result['wire_um']:.3g} um of "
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
    lines.append(f"  the ring's stage delays against the same stages from the operating point: "
                 f"{100 * result['history']['figure']:+.2f} %")
    lines.append(f"  ngspice: the ring {result['spice']['seconds']:.1f} s in {result['spice']['runs']} run(s), the stages "
                 f"alone {result['history']['seconds']:.1f} s")
    lines.append(f"{result['corner']}: ring {result['ring']} " + ("pass" if result["passed"] else "FAIL") +
                 f" against a bound of {100 * result['bound']:g} %")
    return "\n".join(lines)


def bracket_problems(result, listed, pending="the pending list"):
    """A corner whose ngspice period lies outside a route's bracket must stand in the list with that period,
    and a listed corner must still lie outside. listed is {key: reason}."""
    key = f"{BRACKET_PREFIX}{result['ring']}/{result['corner']}"
    outside = [route for route in ROUTES if not result["bracket"][route]["inside"]]
    period = f"{result['spice']['period'] * 1e12:.2f} ps"
    if outside and key not in listed:
        return [f"the ngspice period {period} of ring {result['ring']} lies outside the bracket by "
                f"{' and '.join(outside)} at {result['corner']}, and {key} does not stand in {pending}"]
    if outside and period not in listed[key]:
        return [f"{key} in {pending} does not give the ngspice period of this run, {period}"]
    if not outside and key in listed:
        return [f"{key} stands in {pending}, but the ngspice period lies inside the bracket there"]
    return []


def named_summary(arguments, ring):
    """ring_summary, with the ring and corner named in any error that does not name them."""
    try:
        return ring_summary(arguments.corner, arguments.lib, arguments.wire_load, ring, arguments.build,
                            arguments.corners)
    except (RingError, HistoryError) as error:
        raise RingError(f"ring {ring.name} at {arguments.corner}: {error}") from None


def stale_brackets(listed, rings, corners, pending="the pending list"):
    """A bracket row must name a ring of the rings file and a corner of the corners file, and nothing more."""
    problems = []
    for key, _ in listed:
        if not key.startswith(BRACKET_PREFIX):
            continue
        parts = key.removeprefix(BRACKET_PREFIX).split("/")
        if len(parts) != 2 or parts[0] not in rings or parts[1] not in corners:
            problems.append(f"{key} in {pending} does not name a ring ({', '.join(rings)}) and a corner "
                            f"({', '.join(corners)})")
    return problems


def ring_command(arguments):
    if arguments.json:
        Path(arguments.json).unlink(missing_ok=True)
    try:
        listed, problems = pending_rows(arguments.pending)
        declared = read_rings(arguments.rings)
        rings = pick(declared, arguments.ring or [], arguments.rings)
        for ring in rings:
            ring_arcs(find_kit(), ring, arguments.lib)
        results = [named_summary(arguments, ring) for ring in rings]
        corners = list(load_corners(arguments.corners, find_kit()))
    except (RingError, RingFileError, HistoryError, PathError, KitError, HeaderError, LayerError, WireLoadError,
            OSError) as error:
        print(f"isochron ring: {error}", file=sys.stderr)
        return 2
    for result in results:
        result["command"] = (f"isochron ring --corner {arguments.corner} --lib {arguments.lib}"
                             + "".join(f" --ring {name}" for name in arguments.ring or []))
    if arguments.json:
        write_atomic(arguments.json, json.dumps(results, indent=1) + "\n")
    for result in results:
        print(printed(result))
        problems += bracket_problems(result, dict(listed), arguments.pending)
    problems += stale_brackets(listed, declared, corners, arguments.pending)
    for problem in problems:
        print(f"isochron ring: {problem}", file=sys.stderr)
    return 0 if all(result["passed"] for result in results) and not problems else 1


# Period table

COLUMNS = ("ring", "corner", "mos", "vdd_v", "temp_c", "extrapolated", "rc", "sta_pi_ps", "sta_spef_ps", "ngspice_ps",
           "error_pi_pct", "error_spef_pct", "frequency_mhz", "kit_sta_ps", "kit_error_pct", "measured_mhz",
           "min_pi_ps", "max_pi_ps", "inside_pi", "min_spef_ps", "max_spef_ps", "inside_spef", "history_pct")
# The table in reports/ring_period.md; the bracket and the history have tables of their own there
TABLE_COLUMNS = COLUMNS[:16]
BRACKET_COLUMNS = ("ring", "corner", "ngspice_ps") + COLUMNS[16:22]
RESULT_KEYS = ("ring", "corner", "stages", "sta", "spice", "errors", "stage_rows", "passed", "command", "commit",
               "bracket", "history")


def _load(path):
    """The results of one isochron ring run, a ring each."""
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RingError(f"{path}: cannot be read as ring results ({error})") from None
    if not isinstance(results, list) or not results:
        raise RingError(f"{path}: holds no list of ring results")
    for result in results:
        if not isinstance(result, dict):
            raise RingError(f"{path}: a ring result is not a table")
        for key in RESULT_KEYS:
            if key not in result:
                raise RingError(f"{path}: no '{key}' in the result of ring {result.get('ring', '?')}")
        history = result["history"]
        rows = history.get("rows") if isinstance(history, dict) else None
        if (not isinstance(rows, list) or not rows or not all(isinstance(row, dict) and {"stage", "edge", "ring",
                                                                  "operating_point", "error"} <= set(row) for row in rows)
                or not all(isinstance(history.get(key), (int, float)) for key in ("figure", "seconds"))):
            raise RingError(f"{path}: the stages from the operating point of ring {result['ring']} are garbled")
    return results


def table_rows(results):
    rows = []
    for result in results:
        kit = result.get("kit")
        rows.append({"ring": result["ring"], "corner": result["corner"], "mos": result["mos"], "vdd_v": f"{result['vdd']:.2f}",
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
                     **{f"inside_{route}": "yes" if result["bracket"][route]["inside"] else "no" for route in ROUTES},
                     "history_pct": f"{100 * result['history']['figure']:+.2f}"})
    return rows


def csv_text(results):
    out = io.StringIO()
    writer = csv.DictWriter(out, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(table_rows(results))
    return out.getvalue()


def _rings(results):
    """{ring: its stage names} in the order the results first give them."""
    found = {}
    for result in results:
        found.setdefault(result["ring"], result["stages"])
    return found


def markdown(results, command):
    first = results[0]
    lines = ["# Ring period", "",
             f"Generated by `{command}` at commit {commit()} from the JSON results of `isochron ring`, whose own "
             "commits are given per ring and corner below.", "",
             f"Every ring of `rings.toml` is a chain of inverting stages. Every stage drives a {first['layer']} wire "
             f"of the wire-load model's fanout-1 length ({first['wire_um']:.3g} um) at the corner's RC.", "",
             "| ring | stages |", "|---|---|"]
    lines += [f"| {ring} | " + ", ".join(f"`{stage}`" for stage in stages) + " |" for ring, stages in _rings(results).items()]
    lines += ["",
              "OpenSTA times each ring cut at the first stage's input, "
              "with the cut net driving a copy of the first stage, the tied pins under case analysis and the input "
              "slews iterated until they equal the slews that come round. The period is the rising-start loop delay "
              "plus the falling-start one. It reads the wires once as our pi and Elmore delays and once as SPEF. "
              f"ngspice runs the closed ring from the kit's transistor netlists for {PERIODS} periods after a kick from "
              f"alternating rails, with each wire as segments, and takes the mean of the last {AVERAGED}. The error is "
              f"OpenSTA against ngspice and must stay within {100 * first['bound']:g} % for every ring at every corner. "
              "The kit's column times the same ring with the kit's own library in max analysis where the kit ships "
              "the corner.", "",
              "The predicted period is timed on a copy of our library in the build folder whose capacitance ranges "
              "are set to the written values, because the ranges bound and the prediction is our best estimate.", "",
              "| ring | corner | MOS | VDD (V) | T (C) | extrapolated | RC | STA by pi (ps) | STA by SPEF (ps) | "
              "ngspice (ps) | error by pi | error by SPEF | frequency (MHz) | kit's STA (ps) | kit's error | "
              "measured (MHz) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in table_rows(results):
        lines.append("| " + " | ".join(row[column] + (" %" if column.endswith("pct") and row[column] else "")
                                         for column in TABLE_COLUMNS) + " |")
    lines += ["", "The measured column is left for the frequencies read on the shuttle's dies.", "",
              "## Bracket", "",
              "The library as written times the same ring in min and in max analysis, which read the least and the "
              "greatest value of each capacitance range. The two periods bracket what a setup and a hold check "
              "assume, and the ngspice period should lie between them. A ring and corner where it does not stands in "
              "`signoff/pending` with the figures.", "",
              "| ring | corner | ngspice (ps) | min analysis by pi (ps) | max analysis by pi (ps) | inside by pi | "
              "min analysis by SPEF (ps) | max analysis by SPEF (ps) | inside by SPEF |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in table_rows(results):
        lines.append("| " + " | ".join(row[column] for column in BRACKET_COLUMNS) + " |")
    lines += ["", "## Stages from the operating point", "",
              "Every table point starts from the operating point, but a ring stage switches all the time, so the "
              "inner nodes of its stacks start where the last edge left them. Each stage is therefore run once more "
              "for each output edge, alone and from the operating point. A source replays the ring's own waveform at "
              "the node that drives the stage, through that wire, and the stage drives its own wire and the next "
              "stage, as in the ring. The next stage drives its own wire with the far end left open, so the stage "
              "after it, and the Miller share of its input, are left out. The figure is the sum of the ring's stage delays over the sum of the same "
              "delays from the operating point, less one, so a negative figure means that the ring runs faster than "
              "its stages from the operating point. The worst stage is the one whose two delays differ most.", "",
              "| ring | corner | ring against its stages alone | worst stage | its edge | in the ring (ps) | alone (ps) | "
              "difference |", "|---|---|---|---|---|---|---|---|"]
    for result in results:
        history = result["history"]
        worst = worst_history(history["rows"])
        lines.append(f"| {result['ring']} | {result['corner']} | {100 * history['figure']:+.2f} % | {worst['stage']} | "
                     f"{worst['edge']} | {worst['ring'] * 1e12:.2f} | {worst['operating_point'] * 1e12:.2f} | "
                     f"{100 * worst['error']:+.2f} % |")
    for result in results:
        worst = result["worst_stage"]
        lines += ["", f"## {result['ring']} at {result['corner']}", "",
                  f"Run by `{result['command']}` at commit {result['commit']}, with {result['ngspice']}. The ring took "
                  f"{result['spice']['seconds']:.1f} s in ngspice in {result['spice']['runs']} run(s), and its stages "
                  f"from the operating point {result['history']['seconds']:.1f} s. OpenSTA's input "
                  f"slews settled in {result['sta']['pi']['passes']} passes. Each stage's delay runs from the 50 % "
                  "crossing of the previous stage's output to its own, so it holds the wire in front of it. ngspice's "
                  "is read over one settled period. The worst stage is "
                  f"{worst['stage']} ({worst['edge']}), {100 * worst['error']:+.2f} %.", "",
                  "| stage | cell | output edge | OpenSTA (ps) | ngspice (ps) | error |", "|---|---|---|---|---|---|"]
        for row in result["stage_rows"]:
            lines.append(f"| {row['stage']} | {result['stages'][row['stage'] - 1]} | {row['edge']} | "
                         f"{row['sta'] * 1e12:.2f} | {row['spice'] * 1e12:.2f} | {100 * row['error']:+.2f} % |")
    return "\n".join(lines) + "\n"


def ring_report_command(arguments):
    try:
        results = [result for path in arguments.json for result in _load(path)]
    except RingError as error:
        print(f"isochron ring-report: {error}", file=sys.stderr)
        return 2
    command = f"isochron ring-report --json {' '.join(arguments.json)}"
    write_atomic(arguments.out, markdown(results, command))
    write_atomic(arguments.csv, csv_text(results))
    print(markdown(results, command))
    return 0 if all(result["passed"] for result in results) else 1
