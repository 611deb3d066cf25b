"""The timed-path gate: OpenSTA against ngspice on whole paths."""

import math
import time
from dataclasses import dataclass
from pathlib import Path

from ..reports import commit
from ..corners import load_corner
from ..kit import find_kit
from ..wires.flow import FlowError
from ..wires.mapped import mapped_timing
from .library import PathError, library_arcs
from .simulate import SpicePath, SpiceTiming, corner_paths, spice_timing
from .sta import analyses, sta_timing

# Worst path-delay error of a corner, STA against ngspice, relative to ngspice
PATH_DELAY_BOUND = 0.10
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


def _error(sta, spice):
    return (sta - spice) / spice


def compare(spice, sta):
    """Per path, analysis and start edge: path delays, stage delays and their errors, as plain data."""
    rows = []
    for path in spice.paths:
        ours, theirs = spice.results[path.name], sta.results[path.name]
        timings = []
        for analysis in analyses(path):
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
    result["seconds"] = time.perf_counter() - clock
    return result
