"""Printed figures, the JSON result and reports/paths.md."""

import json
import os
import sys
from pathlib import Path

from ..kit import KitError
from ..liberty.header import HeaderError
from ..liberty.writer import write_atomic
from ..reports import commit, pending_rows
from ..spice.pull import ENABLE_PULL
from ..spice.session import SpiceError
from .gate import ANALYSIS_ALLOWANCE, PathFigure, allowance_misses, allowance_problems, figures, judge, time_paths
from .sta import ANALYSES
from .netlist import EDGE_WORDS, EDGES, ENABLE, INVERTER_CHAIN, OFF_PATH_LOAD, PathError


def _ps(seconds):
    return f"{seconds * 1e12:.2f}"


def _pct(ratio):
    return f"{100 * ratio:+.2f} %"


def printed(result):
    lines = [f"{result['corner']}: {result['library']}",
             f"{'path':<10} {'analysis':<9} {'start':<6} {'OpenSTA (ps)':>13} {'ngspice (ps)':>13} {'error':>10}"]
    for row in result["paths"]:
        for timing in row["timings"]:
            lines.append(f"{row['name']:<10} {timing['analysis']:<9} {timing['start']:<6} "
                         f"{_ps(timing['sta']):>13} {_ps(timing['spice']):>13} {_pct(timing['error']):>10}")
    for label, reason in result["skipped"]:
        lines.append(f"not on a path: {label} ({reason})")
    if result.get("mapped"):
        found = result["mapped"]
        lines.append(f"mapped next-state logic: worst path {found['with']['startpoint']} to {found['with']['endpoint']}, "
                     f"{found['without']['arrival'] * 1e3:.1f} ps without and {found['with']['arrival'] * 1e3:.1f} ps "
                     f"with wire load {found['wire_load']}")
    if result.get("counter"):
        found = result["counter"]
        setup, hold = found["setup"], found["hold"]
        held = (f"hold slack {hold['slack'] * 1e3:.1f} ps {hold['start']} to {hold['end']}"
                if hold.get("timed", True) else f"hold not timed: {hold['reason']}")
        lines.append(f"mapped counter: {found['flops']} flops at a {found['period_ns']:g} ns clock, setup slack "
                     f"{setup['slack'] * 1e3:.1f} ps {setup['start']} to {setup['end']}, {held}, wire load "
                     f"{100 * found['wire_share']:.1f} % of the worst path")
    for row in result["allowance"]:
        lines.append(f"past the {100 * ANALYSIS_ALLOWANCE:g} % allowance: {row['path']} {row['analysis']} delay, "
                     f"{row['start']} start, {_pct(row['error'])}")
    worst = result["worst"]
    lines.append(f"{result['corner']}: worst {worst['path']} {worst['analysis']} delay, {worst['start']} start, "
                 f"{_pct(worst['error'])} against a bound of {100 * result['bound']:g} %: "
                 + ("pass" if result["passed"] else "FAIL"))
    lines.append(f"{result['corner']}: ngspice {result['spice_seconds']:.1f} s, OpenSTA {result['sta_seconds']:.1f} s, "
                 f"{result['seconds']:.1f} s in all")
    return "\n".join(lines)


def paths_command(arguments):
    command = f"isochron paths --corner {arguments.corner} --lib {arguments.lib}"
    # A failed run must leave no result behind for paths-report to find.
    if arguments.json:
        Path(arguments.json).unlink(missing_ok=True)
    try:
        listed, problems = pending_rows(arguments.pending)
        result = time_paths(arguments.corner, arguments.lib, arguments.build, arguments.corners,
                            jobs=arguments.jobs or os.cpu_count())
    except (PathError, KitError, HeaderError, SpiceError, OSError) as error:
        print(f"isochron paths: {error}", file=sys.stderr)
        return 2
    misses = allowance_misses(figures(result["paths"]))
    result["command"] = command + (f" --json {arguments.json}" if arguments.json else "")
    if arguments.json:
        write_atomic(arguments.json, json.dumps(result, indent=1) + "\n")
    print(printed(result))
    problems += allowance_problems(misses, result["corner"], dict(listed), arguments.pending)
    for problem in problems:
        print(f"isochron paths: {problem}", file=sys.stderr)
    return 0 if result["passed"] and not problems else 1


# Report

def _load(path):
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PathError(f"{path}: cannot be read as a paths result ({error})") from None
    for key in ("corner", "library", "paths", "worst", "passed", "bound", "command", "commit", "allowance"):
        if key not in result:
            raise PathError(f"{path}: no '{key}' in the paths result")
    found = [PathFigure(row["name"], timing["analysis"], timing["start"], timing["sta"], timing["spice"])
             for row in result["paths"] for timing in row["timings"]]
    worst, passed = judge(found, result["bound"])
    if passed != result["passed"] or abs(worst.error - result["worst"]["error"]) > 1e-12:
        raise PathError(f"{path}: the worst figure does not follow from the paths it holds")
    misses = {(row["path"], row["analysis"]) for row in result["allowance"]}
    if misses != set(allowance_misses(found)):
        raise PathError(f"{path}: the paths past the allowance do not follow from the paths it holds")
    for row in result["paths"]:
        for analysis in ANALYSES:
            if not _starts(row, analysis):
                raise PathError(f"{path}: path {row['name']} has no {analysis} delay figure")
    return result


def _starts(row, analysis="max"):
    found = {timing["start"] for timing in row["timings"] if timing["analysis"] == analysis}
    return [start for start in EDGES if start in found]


def _side(stage):
    side = " ".join(f"{pin}={level}" for pin, level in stage["side"].items()) or "-"
    return f"{side} (when {stage['when']})" if stage["when"] else side


def _arc(stage):
    arc = f"{stage['pin']}->{stage['output']}"
    enable = stage.get("enable")
    if enable:
        return (f"{arc} enable, {stage['pin']} {EDGE_WORDS[enable['input']]}, "
                f"{stage['output']} {EDGE_WORDS[enable['output']]}")
    return arc


def _introduction(results, command):
    bound = results[0]["bound"]
    lines = ["# Timed paths", "",
             f"Generated by `{command}` at commit {commit()} from the JSON results of `isochron paths`, whose own "
             "commands and commits are given per corner below.", "",
             "Every path but the inverter chains starts at an `sg13g2_buf_2` driven by a 50 ps ramp. Each start "
             "edge is its own ngspice run "
             "from the operating point, as every table point is. The edge at the path input is measured, rise and "
             "fall apart, and given to OpenSTA as the input transition. The fanout-1 chain passes one timing group "
             "of each pin and sense in the library, with the side pins tied to a state of that group and the other "
             "groups disabled. The fanout-4 chain is the same chain with three more copies of the next "
             "stage on every stage output, and the load path adds capacitors from 1 fF to 300 fF. Every output "
             f"off the path (the last stage and the copies) drives {OFF_PATH_LOAD * 1e15:.3g} fF, about one "
             "inv_1 pin. Delays run from "
             "the path input's 50 % crossing to the last measured stage's 50 % crossing, and the error is OpenSTA "
             f"against ngspice, relative to ngspice. The worst error of a corner must be at most {100 * bound:g} %.",
             "",
             "Every path is timed in max and in min analysis. OpenSTA reads the greatest value of each input pin's "
             "capacitance range in max analysis and the least in min analysis, so a setup check sees max analysis "
             "and a hold check min analysis. Beside the gate we hold our own figure: max analysis should read no more "
             f"than {100 * ANALYSIS_ALLOWANCE:g} % short of ngspice on any path and min analysis no more than "
             f"{100 * ANALYSIS_ALLOWANCE:g} % long. A path that misses it stands in `signoff/pending` with its "
             "figure and fails nothing.", ""]
    if any(row["name"] == ENABLE for result in results for row in result["paths"]):
        lines += ["The enable path passes each three-state enable group between inverters, once with the side pins "
                  "tied so that the output rises and once so that it falls. Every enable stage must see the edge "
                  "that turns its output on, and the other edge would turn it off, so the path has one start. "
                  "An enable stage's output floats until it is enabled. In ngspice it is held at the rail opposite "
                  f"to its edge through {ENABLE_PULL / 1e3:g} kohm, as on the characterisation bench, and released "
                  "as the input ramp starts.", ""]
    if any(row["name"].startswith(INVERTER_CHAIN) for result in results for row in result["paths"]):
        lines += ["The inverter chains are six `sg13g2_inv_1` in a fanout-4 chain whose nets carry inverter pins "
                  "alone: each stage output drives the next stage and three more `sg13g2_inv_1`, each of which "
                  "drives one more `sg13g2_inv_1`. Their input is a driver edge of 50 ps or 400 ps (20 to 80 %), "
                  "found as for the characterisation and replayed as a PWL source in place of the "
                  "`sg13g2_buf_2`.", ""]
    if any(row.get("wires") for result in results for row in result["paths"]):
        lines += ["The wired path is a chain of inverters whose first stages drive Metal2 wires of 10 um, 100 um and "
                  "1000 um and a Metal1 wire of 100 um, the longest behind `sg13g2_buf_8`, at the corner's layer RC "
                  "(`isochron wires`). ngspice runs each wire as symmetric segments. OpenSTA times the path twice: "
                  "`wired_pi` gives each driver our pi of the wire and its load pin (`sta::set_pi_model`) and each "
                  "load pin its Elmore delay (`sta::set_elmore`), and `wired_spef` reads the same segments as SPEF "
                  "and reduces them itself. A stage's delay includes the wire in front of it.", ""]
    return lines


def _worst_per_corner(results):
    lines = ["## Worst per corner", "",
             "| corner | library | worst error | path | analysis | start | result |", "|---|---|---|---|---|---|---|"]
    for result in results:
        worst = result["worst"]
        lines.append(f"| {result['corner']} | `{result['library']}` | {_pct(worst['error'])} | {worst['path']} | "
                     f"{worst['analysis']} | {worst['start']} | {'pass' if result['passed'] else 'fail'} |")
    return lines


def _analysis_figure(row, analysis):
    """The start of a path that reads furthest toward the wrong side: the shortest in max analysis and
    the longest in min analysis."""
    timings = [timing for timing in row["timings"] if timing["analysis"] == analysis]
    pick = min if analysis == "max" else max
    return pick(timings, key=lambda timing: timing["error"])


def _both_analyses(results):
    lines = ["", "## Both analyses", "",
             "Per path, the start edge that reads shortest in max analysis and the one that reads longest in min "
             f"analysis. A figure past the {100 * ANALYSIS_ALLOWANCE:g} % allowance is marked.", "",
             "| corner | path | max analysis, shortest | min analysis, longest |", "|---|---|---|---|"]
    for result in results:
        past = {(row["path"], row["analysis"]) for row in result["allowance"]}
        for row in result["paths"]:
            cells = []
            for analysis in ANALYSES:
                timing = _analysis_figure(row, analysis)
                mark = " (past)" if (row["name"], analysis) in past else ""
                cells.append(f"{_pct(timing['error'])}, {timing['start']}{mark}")
            lines.append(f"| {result['corner']} | {row['name']} | {cells[0]} | {cells[1]} |")
    return lines


def _mapped_design(results):
    mapped = [result for result in results if result.get("mapped")]
    if not mapped:
        return []
    first = mapped[0]["mapped"]
    lines = ["", "## Mapped design", "",
             "Yosys maps the next-state logic of the wire-load counter (`flow/next_state.v`) with each corner's "
             "library, and OpenSTA times it with that library, once without a wire-load model and once with "
             f"its `default_wire_load` (`set_wire_load_model`, `set_wire_load_mode top`), every input at "
             f"{first['input_slew_ns'] * 1e3:g} ps and every output loaded with {first['output_load_pf'] * 1e3:g} fF. "
             "Any warning fails the run. These are OpenSTA's figures alone; no ngspice run stands behind them.", "",
             "| corner | cells | worst path | without wire load (ps) | with wire load (ps) | wire share |",
             "|---|---|---|---|---|---|"]
    for result in mapped:
        found = result["mapped"]
        without, with_model = found["without"]["arrival"], found["with"]["arrival"]
        cells = ", ".join(f"{count} {name}" for name, count in sorted(found["cells"].items()))
        lines.append(f"| {result['corner']} | {cells} | {found['with']['startpoint']} to {found['with']['endpoint']} "
                     f"| {without * 1e3:.1f} | {with_model * 1e3:.1f} | {100 * (with_model / without - 1):+.1f} % |")
    return lines


def _mapped_counter(results):
    mapped = [result for result in results if result.get("counter")]
    if not mapped:
        return []
    first = mapped[0]["counter"]
    lines = ["", "## Mapped counter", "",
             "Yosys maps the wire-load counter (`flow/counter.v`) onto each corner's library alone, with `dfflibmap` "
             "and `abc` and without `hilomap`, so `RESET_B` of every `sg13g2_dfrbp_1` stays the constant 1 and "
             f"OpenSTA reads it as such. OpenSTA times it with an ideal {first['period_ns']:g} ns clock on `clk`, "
             f"`rst` and `en` arriving at the clock edge, the clock and both inputs at "
             f"{first['input_slew_ns'] * 1e3:g} ps, every output loaded with {first['output_load_pf'] * 1e3:g} fF "
             "and the library's `default_wire_load` in mode top. Setup slack is that of the worst "
             "register-to-register path in max analysis and hold slack that of the worst in min analysis. The "
             "wire-load share is the worst setup path's arrival with the model less its arrival without it, over "
             "the arrival with it. Any warning fails the run, and a negative slack is given as it is. These are "
             "OpenSTA's figures alone.", "",
             "| corner | flops | setup slack (ps) | hold slack (ps) | worst path | wire-load share |",
             "|---|---|---|---|---|---|"]
    for result in mapped:
        found = result["counter"]
        setup = found["setup"]
        hold = found["hold"]
        held = f"{hold['slack'] * 1e3:.1f}" if hold.get("timed", True) else "not timed"
        lines.append(f"| {result['corner']} | {found['flops']} | {setup['slack'] * 1e3:.1f} | {held} | "
                     f"{setup['start']} to {setup['end']} | {100 * found['wire_share']:.1f} % |")
    untimed = [result["counter"]["hold"]["reason"] for result in mapped
               if not result["counter"]["hold"].get("timed", True)]
    if untimed:
        lines += ["", f"Hold is not timed where the library holds no hold check: {untimed[0]}."]
    return lines


def _corner_section(result):
    lines = ["", f"## {result['corner']}", "",
             f"Run by `{result['command']}` at commit {result['commit']}, with {result['ngspice']} and "
             f"OpenSTA {result['opensta']}, in {result['seconds']:.1f} s.", "",
             "| path | analysis | start | input slew (ps) | OpenSTA (ps) | ngspice (ps) | error |",
             "|---|---|---|---|---|---|---|"]
    for row in result["paths"]:
        for timing in row["timings"]:
            lines.append(f"| {row['name']} | {timing['analysis']} | {timing['start']} | "
                         f"{_ps(timing['input_slew'])} | {_ps(timing['sta'])} | {_ps(timing['spice'])} | "
                         f"{_pct(timing['error'])} |")
    if result["skipped"]:
        lines += ["", "Arcs that no path crosses:", ""]
        lines += [f"- {label}: {reason}" for label, reason in result["skipped"]]

    for row in result["paths"]:
        lines += _path_section(result, row)
    return lines


def _path_section(result, row):
    maximum = {timing["start"]: timing for timing in row["timings"] if timing["analysis"] == "max"}
    starts = _starts(row)
    lines = ["", f"### {result['corner']} {row['name']}", "",
             f"The {row['description']}. Stage delays are 50 % to 50 % from the stage's input net, "
             "in max analysis.", "",
             "| stage | cell | arc | side pins | load (fF) | "
             + " | ".join(f"{start} start ngspice (ps) | error" for start in starts) + " |",
             "|---|---|---|---|---|" + "---|---|" * len(starts)]
    wires = {wire["stage"]: wire for wire in row.get("wires", [])}
    for index, stage in enumerate(row["stages"]):
        load = row["loads"][index]
        wire = wires.get(index + 1)
        if wire:
            load_text = f"{wire['length_um']:g} um {wire['layer']}, {wire['capacitance'] * 1e15:.3g} fF"
        else:
            load_text = f"{load * 1e15:.3g}" if load else "-"
        delays = [maximum[start]["stages"][index] for start in starts]
        lines.append(f"| {index + 1} | {stage['cell']} | {_arc(stage)} | {_side(stage)} | {load_text} | "
                     + " | ".join(f"{_ps(delay['spice'])} | {_pct(delay['error'])}" for delay in delays) + " |")
    return lines


def markdown(results, command):
    lines = _introduction(results, command)
    lines += _worst_per_corner(results)
    lines += _both_analyses(results)
    lines += _mapped_design(results)
    lines += _mapped_counter(results)
    for result in results:
        lines += _corner_section(result)
    return "\n".join(lines) + "\n"


def paths_report_command(arguments):
    try:
        results = [_load(path) for path in arguments.json]
    except PathError as error:
        print(f"isochron paths-report: {error}", file=sys.stderr)
        return 2
    command = f"isochron paths-report --json {' '.join(arguments.json)} --out {arguments.out}"
    text = markdown(results, command)
    write_atomic(arguments.out, text)
    print(text)
    return 0
