"""OpenSTA runs of the timed paths on a written library."""

import hashlib
import os
import re
import subprocess
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..liberty.header import read_header
from ..wires.check import SEGMENTS
from ..wires.detail import spef_header, spef_net
from ..wires.pi import elmore, pi_model
from .library import PathError, library_arcs
from .netlist import build_paths, instances, tied_arcs, through_pins, verilog, wire_loads

STA = "sta"
SCRIPT = Path(__file__).with_name("time_path.tcl")
SETUP_VARIABLE = "ISOCHRON_PATH_SETUP"
# A safety net only. A run that needs it has hung.
TIMEOUT = 300

# Library units, which read_header holds to 1 ns and 1 pF, and the kit's 1 kohm
TIME_UNIT = 1e-9
CAPACITANCE_UNIT = 1e-12
RESISTANCE_UNIT = 1e3

_NUMBER = r"-?\d+\.\d+"
_ROW = re.compile(rf"^\s*({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+([v^])\s+(\S+)\s+\((\S+)\)$")
_EXTERNAL = re.compile(rf"^\s*({_NUMBER})\s+({_NUMBER})\s+([v^])\s+input external delay$")
_ARRIVAL = re.compile(rf"^\s*({_NUMBER})\s+data arrival time$")
_COLUMNS = re.compile(r"^\s*Slew\s+Delay\s+Time\s+Description$")
_RULE = re.compile(r"^-+$")
_FIELD = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.+)$")
_MARK = "isochron report "
_END = "isochron end"
_EDGE_SIGN = {"rise": "^", "fall": "v"}


@dataclass
class StaPath:
    name: str
    arrivals: dict = field(default_factory=dict)
    slews: dict = field(default_factory=dict)
    seconds: float = 0.0
    # (arrival, slew) at the endpoint pin where the path names one, by (analysis, start)
    ends: dict = field(default_factory=dict)


@dataclass
class StaTiming:
    corner: str
    library: str
    results: dict = field(default_factory=dict)
    version: str = ""
    seconds: float = 0.0


# Every path is timed for setup and for hold: max analysis reads each capacitance range's greatest
# value and min analysis its least.
ANALYSES = ("max", "min")


def _word(value):
    text = str(value)
    if any(character in text for character in "{}\\"):
        raise PathError(f"'{text}' cannot be passed to the OpenSTA script")
    return "{" + text + "}"


def routes(path):
    """{start: [(through pin, edge)]}. OpenSTA 3.1.0 times an enable stage's output both ways from the one
    enabling edge, whatever level the tied data pin drives, so every pin is named with its edge."""
    return {start: list(zip(through_pins(path), path.edges(start)[1:])) for start in path.starts}


def pi_models(path, found, wanted=ANALYSES):
    """(analysis, driver pin, near, resistance, far, load pin, Elmore delay) of each wire of the path and
    analysis, in library units. OpenSTA takes a pi in place of the pin capacitances of its net, so the
    pi holds the load pin as that analysis reads it: the mean of its rise and fall capacitance, because
    set_pi_model gives both edges one pi, from the range's end where the pin has a range."""
    cells = {name: arc for name, arc, _ in instances(path)}
    loads = wire_loads(path)
    rows = []
    for analysis in wanted:
        for index, wire in path.wires:
            if wire.length == 0:
                continue
            name, pin = loads[index]
            capacitance = found.pin_load(cells[name].cell, pin, analysis)
            if capacitance is None:
                raise PathError(f"path {path.name}: {cells[name].cell} pin {pin} has no capacitance for the pi "
                                f"of the wire after stage {index}")
            loaded = replace(wire, loads=(sum(capacitance) / 2,))
            pi = pi_model(loaded)
            stage = path.stages[index - 1]
            rows.append((analysis, f"s{index}/{stage.output}", pi.near / CAPACITANCE_UNIT,
                         pi.resistance / RESISTANCE_UNIT, pi.far / CAPACITANCE_UNIT, f"{name}/{pin}",
                         elmore(loaded) / TIME_UNIT))
    return rows


def spef_text(path):
    """Every wire of the path as a detailed net in SEGMENTS symmetric segments."""
    loads = wire_loads(path)
    lines = spef_header(path.name)
    for index, wire in path.wires:
        if wire.length == 0:
            continue
        name, pin = loads[index]
        lines += spef_net(f"n{index}", f"s{index}:{path.stages[index - 1].output}", f"{name}:{pin}", wire, SEGMENTS)
    return "\n".join(lines) + "\n"


def setup_text(library, path, netlist_file, slews, disabled=(), pis=(), spef=None, endpoint=None, wanted=ANALYSES):
    loads = [(f"n{index}", load / CAPACITANCE_UNIT) for index, load in enumerate(path.loads, 1) if load > 0]
    missing = [start for start in path.starts if start not in slews]
    if missing:
        raise PathError(f"path {path.name}: no input slew of the {' and '.join(missing)} start")
    lines = [f"set library {_word(Path(library).resolve())}",
             f"set netlist {_word(Path(netlist_file).resolve())}",
             f"set top {path.name}",
             "set input in",
             "set ties {tie0 0 tie1 1}",
             "set slews {" + " ".join(f"{start} {slews[start] / TIME_UNIT:.9g}" for start in path.starts) + "}",
             "set loads {" + " ".join(f"{net} {load:.9g}" for net, load in loads) + "}",
             "set routes {" + " ".join(f"{start} {{" + " ".join(f"{pin} {edge}" for pin, edge in route) + "}"
                                       for start, route in routes(path).items()) + "}",
             "set tied_arcs {" + " ".join(" ".join(arc) for arc in tied_arcs(path)) + "}",
             "set disabled {" + " ".join(" ".join(arc) for arc in disabled) + "}",
             "set analyses {" + " ".join(wanted) + "}",
             "set pi_models {" + " ".join(" ".join(f"{value:.9g}" if isinstance(value, float) else value
                                                   for value in row) for row in pis) + "}",
             f"set spef {_word(Path(spef).resolve()) if spef else '{}'}",
             f"set endpoint {_word(endpoint) if endpoint else '{}'}"]
    return "\n".join(lines) + "\n"


def run_sta(setup, where):
    """Runs the project's script on one setup file and returns its output, stdout and stderr in order."""
    environment = os.environ | {SETUP_VARIABLE: str(Path(setup).resolve())}
    try:
        done = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(SCRIPT)], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT, env=environment)
    except FileNotFoundError:
        raise PathError(f"{where}: OpenSTA ({STA}) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"{where}: OpenSTA did not finish within {TIMEOUT} s") from None
    if done.returncode != 0:
        raise PathError(f"{where}: OpenSTA exited with status {done.returncode}: {done.stdout.strip()[-400:]}")
    return done.stdout


def sta_version():
    try:
        done = subprocess.run([STA, "-version"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise PathError(f"OpenSTA ({STA}) is not on PATH or does not answer -version") from None
    return done.stdout.strip()


# Report reading

def _section(lines, path, analysis, start, where, endpoint=None):
    """{pin: (edge sign, arrival, slew)} of one report_checks path, every line accounted for."""
    where = f"{where}, {analysis} delay, {start} start"
    rows, fields, arrival, rules = {}, {}, None, 0
    external = None
    for line in lines:
        if not line.strip():
            continue
        if line.strip() == "No paths found.":
            raise PathError(f"{where}: OpenSTA found no path")
        found = _FIELD.match(line)
        if found:
            fields[found.group(1)] = found.group(2)
            continue
        if _COLUMNS.match(line) or line.strip() == "(Path is unconstrained)":
            continue
        if _RULE.match(line.strip()):
            rules += 1
            continue
        found = _ROW.match(line)
        if found:
            slew, _, arrival_time, sign, pin, _ = found.groups()
            if pin in rows:
                raise PathError(f"{where}: OpenSTA reports pin {pin} twice")
            rows[pin] = (sign, float(arrival_time), float(slew))
            continue
        found = _EXTERNAL.match(line)
        if found:
            external = found.group(3)
            continue
        found = _ARRIVAL.match(line)
        if found:
            arrival = float(found.group(1))
            continue
        raise PathError(f"{where}: OpenSTA report line cannot be read: '{line.strip()}'")

    if not rows or arrival is None or rules != 2:
        raise PathError(f"{where}: OpenSTA report is incomplete")
    if fields.get("Path Type") != analysis:
        raise PathError(f"{where}: OpenSTA reports path type {fields.get('Path Type')}")
    if external != _EDGE_SIGN[start]:
        raise PathError(f"{where}: OpenSTA starts the path with edge {external}, not {_EDGE_SIGN[start]}")

    arrivals, slews = [], []
    pins = ["in", *through_pins(path)]
    for pin, edge in zip(pins, path.edges(start)):
        if pin not in rows:
            raise PathError(f"{where}: OpenSTA report has no row for {pin}")
        sign, arrival_time, slew = rows[pin]
        if sign != _EDGE_SIGN[edge]:
            raise PathError(f"{where}: OpenSTA times pin {pin} with edge {sign}, the path has {_EDGE_SIGN[edge]}")
        arrivals.append(arrival_time * TIME_UNIT)
        slews.append(slew * TIME_UNIT)
    end = None
    if endpoint:
        if endpoint not in rows:
            raise PathError(f"{where}: OpenSTA report has no row for the endpoint {endpoint}")
        end = (rows[endpoint][1] * TIME_UNIT - arrivals[0], rows[endpoint][2] * TIME_UNIT)
    return [value - arrivals[0] for value in arrivals], slews, end


def parse_reports(text, path, where, endpoint=None, wanted=ANALYSES):
    """Arrivals and slews a (analysis, start edge). Any warning, error or unread line fails."""
    for line in text.splitlines():
        if "Warning" in line or "Error" in line:
            raise PathError(f"{where}: OpenSTA says '{line.strip()}'")

    sections, current = {}, None
    ended = False
    for line in text.splitlines():
        if ended and line.strip():
            raise PathError(f"{where}: OpenSTA wrote after the end of the script: '{line.strip()}'")
        if line.startswith(_MARK):
            words = line[len(_MARK):].split()
            current = tuple(words)
            if len(words) != 2 or current in sections:
                raise PathError(f"{where}: OpenSTA report marker cannot be read: '{line.strip()}'")
            sections[current] = []
        elif line.strip() == _END:
            ended = True
        elif current is not None:
            sections[current].append(line)
        elif line.strip():
            raise PathError(f"{where}: OpenSTA line cannot be read: '{line.strip()}'")
    if not ended:
        raise PathError(f"{where}: OpenSTA stopped before the end of the script")

    result = StaPath(path.name)
    for analysis in wanted:
        for start in path.starts:
            if (analysis, start) not in sections:
                raise PathError(f"{where}: OpenSTA gave no {analysis} delay report for the {start} start")
            arrivals, slews, end = _section(sections.pop((analysis, start)), path, analysis, start, where, endpoint)
            result.arrivals[(analysis, start)] = arrivals
            result.slews[(analysis, start)] = slews
            if end is not None:
                result.ends[(analysis, start)] = end
    if sections:
        raise PathError(f"{where}: OpenSTA gave reports that were not asked for: {sorted(sections)}")
    return result


def _same_paths(ours, theirs):
    def shape(path):
        return (path.name, [stage.label for stage in path.stages], path.tail.label, path.fanout, path.loads,
                path.starts)
    return [shape(path) for path in ours] == [shape(path) for path in theirs if not path.wires]


def sta_timing(library, spice, build="build", wanted=ANALYSES):
    """OpenSTA times the paths of an ngspice run on a library, with that run's slews at the path inputs."""
    clock = time.perf_counter()
    read_header(library)
    found = library_arcs(library)
    if not _same_paths(build_paths(found), spice.paths):
        raise PathError(f"{library}: its cells and arcs build other paths than the ngspice run at {spice.corner} "
                        f"(made from {spice.library})")
    # The wired paths carry the corner's wires, which the ngspice run resolved.
    paths = spice.paths

    tag = hashlib.sha256(str(Path(library).resolve()).encode()).hexdigest()[:8]
    folder = Path(build) / "paths" / spice.corner / f"{Path(library).stem}_{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    timing = StaTiming(spice.corner, str(library), version=sta_version())
    for path in paths:
        where = f"path {path.name} at {spice.corner} ({Path(library).name})"
        if path.name not in spice.results:
            raise PathError(f"{where}: the ngspice run holds no such path")
        started = time.perf_counter()
        timing.results[path.name] = time_one(library, path, found, folder, spice.results[path.name].input_slew,
                                             where, found.disabled, wanted=wanted)
        timing.results[path.name].seconds = time.perf_counter() - started
    timing.seconds = time.perf_counter() - clock
    return timing


def time_one(library, path, found, folder, slews, where, disabled=(), endpoint=None, wanted=ANALYSES):
    """One path in OpenSTA, its wires as our pi or as SPEF where it has a route, read back as a StaPath."""
    netlist_file = Path(folder) / f"{path.name}.v"
    netlist_file.write_text(verilog(path))
    spef = None
    if path.route == "spef":
        spef = Path(folder) / f"{path.name}.spef"
        spef.write_text(spef_text(path))
    pis = pi_models(path, found, wanted) if path.route == "pi" else ()
    setup = Path(folder) / f"{path.name}.tcl"
    setup.write_text(setup_text(library, path, netlist_file, slews, disabled, pis, spef, endpoint, wanted))
    return parse_reports(run_sta(setup, where), path, where, endpoint, wanted)
