"""The timed-path gate: OpenSTA against ngspice on whole paths."""

import math
import time
from dataclasses import dataclass
from pathlib import Path

from ..reports import commit
from ..corners import load_corner
from ..kit import find_kit
from ..wires.flow import FlowError
from ..wires.counter import counter_timing
from ..wires.mapped import mapped_timing
from .library import PathError, library_arcs
from .simulate import SpicePath, SpiceTiming, corner_paths, spice_timing
from .sta import ANALYSES, sta_timing

# Worst path-delay error of a corner, STA against ngspice, relative to ngspice
PATH_DELAY_BOUND = 0.10
# Our own figure beside the gate: max analysis may read at most this short of ngspice and min
# analysis at most this long. A path past it stands in the pending list and fails nothing.
ANALYSIS_ALLOWANCE = 0.02
PENDING_PREFIX = "isochron:paths:"
# Input slew of OpenSTA's first pass, which only sets the ngspice windows: about what the path
# input's sg13g2_buf_2 gives
WINDOW_SLEW = 20e-12


@dataclass(frozen=True)
class PathFigure:
    path: str
    analysis: str
    start: str
    sta: float
    spice: float

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice

    @property
    def label(self):
        return f"{self.path} {self.analysis} delay, {self.start} start"


def judge(figures, bound=PATH_DELAY_BOUND):
    """(worst figure, passed). The worst is the largest error either way; no figure at all fails."""
    if not figures:
        raise PathError("no path figures to judge")
    for figure in figures:
        if not (math.isfinite(figure.sta) and math.isfinite(figure.spice)) or figure.spice <= 0:
            raise PathError(f"{figure.label}: OpenSTA {figure.sta!r} s against ngspice {figure.spice!r} s "
                            "cannot be judged")
    worst = max(figures, key=lambda figure: abs(figure.error))
    return worst, abs(worst.error) <= bound


def allowance_misses(figures, allowance=ANALYSIS_ALLOWANCE):
    """{(path, analysis): figure} of each path and analysis that reads past the allowance on the wrong
    side, max analysis short or min analysis long, with the start edge that reads furthest past it."""
    found = {}
    for figure in figures:
        key = (figure.path, figure.analysis)
        if _excess(figure) > allowance and (key not in found or _excess(figure) > _excess(found[key])):
            found[key] = figure
    return found


def _excess(figure):
    return -figure.error if figure.analysis == "max" else figure.error


def pending_key(path, analysis, corner):
    return f"{PENDING_PREFIX}{path}/{analysis}/{corner}"


def allowance_problems(misses, corner, listed, pending="the pending list"):
    """A path past the allowance must stand in the list with its figure, and a listed path of the
    corner must still be past it. listed is {key: reason}."""
    problems = []
    wanted = {pending_key(path, analysis, corner): figure for (path, analysis), figure in misses.items()}
    for key, figure in sorted(wanted.items()):
        side = "short" if figure.analysis == "max" else "long"
        figure_text = f"{100 * figure.error:+.2f} %"
        if key not in listed:
            problems.append(f"{figure.label} reads {figure_text} at {corner}, more than "
                            f"{100 * ANALYSIS_ALLOWANCE:g} % {side}, and {key} does not stand in {pending}")
        elif figure_text not in listed[key]:
            problems.append(f"{key} in {pending} does not give the figure of this run, {figure_text}")
    for key in sorted(listed):
        parts = key[len(PENDING_PREFIX):].split("/") if key.startswith(PENDING_PREFIX) else []
        if len(parts) == 3 and parts[2] == corner and key not in wanted:
            problems.append(f"{key} stands in {pending}, but that path meets the {100 * ANALYSIS_ALLOWANCE:g} % "
                            "allowance there")
    return problems


def _error(sta, spice):
    return (sta - spice) / spice


def compare(spice, sta):
    """Per path, analysis and start edge: path delays, stage delays and their errors, as plain data."""
    rows = []
    for path in spice.paths:
        ours, theirs = spice.results[path.name], sta.results[path.name]
        timings = []
        timed_analyses = {analysis for analysis, _ in theirs.arrivals}
        for analysis in [analysis for analysis in ANALYSES if analysis in timed_analyses]:
            for start in path.starts:
                measured = ours.arrivals[start]
                timed = theirs.arrivals[(analysis, start)]
                edges = path.edges(start)
                stages = []
                for index in range(1, len(path.stages) + 1):
                    spice_delay = measured[index] - measured[index - 1]
                    sta_delay = timed[index] - timed[index - 1]
                    stages.append({"index": index, "edge": edges[index], "spice": spice_delay, "sta": sta_delay,
                                   "error": _error(sta_delay, spice_delay),
                                   "spice_slew": ours.slews[start][index],
                                   "sta_slew": theirs.slews[(analysis, start)][index]})
                timings.append({"analysis": analysis, "start": start, "input_slew": ours.input_slew[start],
                                "spice": measured[-1], "sta": timed[-1], "error": _error(timed[-1], measured[-1]),
                                "stages": stages})
        rows.append({"name": path.name, "description": path.description(), "fanout": path.fanout,
                     "loads": list(path.loads), "stages": [stage.as_dict() for stage in path.stages],
                     "tail": path.tail.as_dict(), "window": ours.window, "route": path.route,
                     "wires": [{"stage": index, "layer": wire.layer, "length_um": wire.length,
                                "resistance": wire.resistance, "capacitance": wire.capacitance}
                               for index, wire in path.wires], "spice_runs": ours.runs,
                     "spice_seconds": ours.seconds, "sta_seconds": theirs.seconds, "timings": timings})
    return rows


def figures(rows):
    return [PathFigure(row["name"], timing["analysis"], timing["start"], timing["sta"], timing["spice"])
            for row in rows for timing in row["timings"]]


def summary(spice, sta, bound=PATH_DELAY_BOUND):
    rows = compare(spice, sta)
    worst, passed = judge(figures(rows), bound)
    return {"corner": spice.corner, "vdd": spice.vdd, "library": sta.library, "library_name": spice.library,
            "commit": commit(), "ngspice": spice.version, "opensta": sta.version, "bound": bound,
            "paths": rows, "skipped": [list(entry) for entry in spice.skipped],
            "worst": {"path": worst.path, "analysis": worst.analysis, "start": worst.start,
                      "sta": worst.sta, "spice": worst.spice, "error": worst.error},
            "allowance": [{"path": figure.path, "analysis": figure.analysis, "start": figure.start,
                           "error": figure.error} for figure in allowance_misses(figures(rows)).values()],
            "passed": passed, "spice_seconds": spice.seconds, "sta_seconds": sta.seconds}


def window_arrivals(corner_name, library, build="build", corners_file="corners.toml", kit_root=None):
    """{path name: OpenSTA's latest arrival at its last measured stage}, from a first pass with
    WINDOW_SLEW at the path input. It sets each ngspice run's first window and nothing else."""
    kit = find_kit(kit_root)
    found = library_arcs(library)
    paths = corner_paths(kit, load_corner(corners_file, kit, corner_name), found)
    stand_in = SpiceTiming(corner_name, 0.0, found.name, paths, skipped=found.skipped)
    for path in paths:
        stand_in.results[path.name] = SpicePath(path.name, {start: WINDOW_SLEW for start in path.starts}, {}, {},
                                                0.0, 0, 0.0)
    timed = sta_timing(library, stand_in, Path(build) / "window")
    return {name: max(arrivals[-1] for arrivals in result.arrivals.values())
            for name, result in timed.results.items()}


def time_paths(corner_name, library, build="build", corners_file="corners.toml", kit_root=None, jobs=1):
    """ngspice and OpenSTA on the paths of one corner and library, judged against the bound."""
    clock = time.perf_counter()
    load_corner(corners_file, find_kit(kit_root), corner_name)
    if not Path(library).is_file():
        raise PathError(f"{library}: no such Liberty file")
    arrivals = window_arrivals(corner_name, library, build, corners_file, kit_root)
    spice = spice_timing(corner_name, library, build, corners_file, kit_root, jobs, arrivals)
    sta = sta_timing(library, spice, build)
    result = summary(spice, sta)
    try:
        result["mapped"] = mapped_timing(library, Path(build) / "mapped" / corner_name)
    except FlowError as error:
        raise PathError(f"mapped design at {corner_name}: {error}") from None
    try:
        result["counter"] = counter_timing(library, Path(build) / "counter" / corner_name)
    except FlowError as error:
        raise PathError(f"mapped counter at {corner_name}: {error}") from None
    result["seconds"] = time.perf_counter() - clock
    return result
