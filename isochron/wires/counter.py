"""The wire-load counter mapped onto one of our libraries alone and timed by OpenSTA with a clock."""

import re
from pathlib import Path

from ..liberty.header import HeaderError, read_header
from .flow import FLOW, SOURCE, FlowError, _tail, counter_width
from .mapped import INPUT_SLEW, OUTPUT_LOAD, _run, wire_load_name

MAP_SCRIPT = FLOW / "map_counter.tcl"
TIME_SCRIPT = FLOW / "time_counter.tcl"
FLOP = "sg13g2_dfrbp_1"
# 100 MHz, in ns as the libraries' time_unit. The slowest corner's worst next-state path with wire
# load is 7.9 ns (ss_1p08V_150C), which leaves about 2 ns for clock to Q and setup, so setup should
# pass at every corner and the slack reads as the margin left.
CLOCK_PERIOD = 10.0
SECTIONS = {"setup": "max", "hold": "min", "none": "max"}
# report_checks -digits 6 rounds every time it prints
ROUNDING = 2e-6

_INSTANCE = re.compile(r"^[ \t]*(\S+)[ \t]+(\S+)[ \t]*\((.*?)\);", re.M | re.S)
_CONNECTION = re.compile(r"\.(\w+)\(([^()]*)\)")
_FLOP_GROUP = re.compile(r"^\s*ff\s*\(", re.M)
_HOLD_GROUP = re.compile(r"^\s*timing_type\s*:\s*hold_rising\s*;", re.M)
_POINT = re.compile(r"^(Startpoint|Endpoint): (\S+) \(")
_PATH_TYPE = re.compile(r"^Path Type: (\w+)$")
_TIME = re.compile(r"^(-?\d+\.\d+)\s+data (arrival|required) time$")
_SLACK = re.compile(r"^(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
_WORDS = ("Startpoint", "Endpoint", "Path Type", "data arrival time", "data required time", "slack (")
_TIE = "1'h1"


def _instances(netlist):
    """{instance: (cell, {pin: net})} of the mapped netlist."""
    text = netlist.read_text()
    head, end = text.find("module "), text.rfind("endmodule")
    if head < 0 or end < head:
        raise FlowError(f"{netlist}: no module in the netlist Yosys wrote")
    body = text[text.find(";", head) + 1:end]
    return {name: (cell, dict(_CONNECTION.findall(connections))) for cell, name, connections in _INSTANCE.findall(body)}


def map_counter(library, folder):
    """The counter mapped with the library's cells; returns the netlist, {cell: count} and
    {flop instance: the count bit it holds}."""
    folder = Path(folder)
    library = Path(library)
    try:
        text = library.read_text()
    except OSError as error:
        raise FlowError(f"{library}: cannot be read ({error.strerror})") from None
    if not _FLOP_GROUP.search(text):
        raise FlowError(f"{library}: the library holds no flip-flop (no ff group), so the counter cannot "
                        "be mapped onto it alone")
    width = counter_width(SOURCE)
    netlist = folder / "counter.v"
    netlist.unlink(missing_ok=True)
    try:
        output = _run(["yosys", "-c", str(MAP_SCRIPT)], folder,
                      {"ISOCHRON_SOURCE": str(SOURCE), "ISOCHRON_LIBERTY": str(library.resolve()),
                       "ISOCHRON_NETLIST": str(netlist.resolve())}, "yosys")
    except FlowError as error:
        raise FlowError(f"{library}: Yosys cannot map the counter. {error}") from None
    for line in output.splitlines():
        if "Warning" in line or "Error" in line or "ERROR" in line:
            raise FlowError(f"{folder / 'yosys.log'}: Yosys says '{line.strip()}'")
    if not netlist.is_file():
        raise FlowError(f"{folder}: Yosys wrote no netlist. Last output:\n{_tail(output)}")

    cells, registers = {}, {}
    for name, (cell, pins) in _instances(netlist).items():
        if not cell.startswith("sg13g2_"):
            raise FlowError(f"{netlist}: instance {name} is {cell}, not a cell of {library}")
        cells[cell] = cells.get(cell, 0) + 1
        if cell == FLOP:
            if pins.get("RESET_B") != _TIE:
                raise FlowError(f"{netlist}: RESET_B of {name} is {pins.get('RESET_B')!r}, not the constant {_TIE}")
            registers[name] = pins.get("Q") or name
    if len(registers) != width:
        raise FlowError(f"{library}: Yosys mapped the {width}-bit counter to {len(registers)} {FLOP} "
                        f"({', '.join(f'{count} {cell}' for cell, count in sorted(cells.items())) or 'no cell'})")
    return netlist, cells, registers


def _number(text, where, line):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{where}: cannot read '{line.strip()}'") from None


def untimed_hold(lines, library, where):
    """A library whose flop holds no hold_rising group, where the hold report must find no path."""
    said = [line.strip() for line in lines if line.strip()]
    if said != ["No paths found."]:
        raise FlowError(f"{where}: {library} holds no hold_rising group, yet the hold report reads "
                        f"'{' | '.join(said[:3])}'")
    return {"timed": False, "reason": f"{Path(library).name} holds no hold_rising group of {FLOP}, which is left "
                                      "out and listed in signoff/pending"}


def _section(name, lines, where):
    found = {}
    for line in lines:
        line = line.strip()
        if line == "No paths found.":
            raise FlowError(f"{where}: OpenSTA found no register-to-register path for the {name} report")
        if not any(word in line for word in _WORDS):
            continue
        point, path_type, time, slack = (pattern.match(line) for pattern in (_POINT, _PATH_TYPE, _TIME, _SLACK))
        if point:
            found.setdefault(point.group(1).lower(), point.group(2))
        elif path_type:
            found.setdefault("analysis", path_type.group(1))
        elif time:
            # The summary below the path repeats both times, the arrival negated.
            found.setdefault(time.group(2), _number(time.group(1), where, line))
        elif slack:
            found.setdefault("slack", _number(slack.group(1), where, line))
        else:
            raise FlowError(f"{where}: cannot read '{line}' in the {name} report")
    for key in ("startpoint", "endpoint", "analysis", "arrival", "required", "slack"):
        if key not in found:
            raise FlowError(f"{where}: the {name} report has no {key}")
    if found["analysis"] != SECTIONS[name]:
        raise FlowError(f"{where}: the {name} report is a {found['analysis']} path, not {SECTIONS[name]}")
    slack = found["required"] - found["arrival"] if SECTIONS[name] == "max" else found["arrival"] - found["required"]
    if abs(slack - found["slack"]) > ROUNDING:
        raise FlowError(f"{where}: the {name} report's slack {found['slack']} does not follow from its "
                        f"arrival {found['arrival']} and required time {found['required']}")
    return found


def time_counter(library, netlist, folder):
    """Register-to-register setup and hold with the library's default wire-load model, and the worst
    setup path without it, in ns. Any warning fails."""
    folder = Path(folder)
    model = wire_load_name(library)
    output = _run(["sta", "-no_init", "-no_splash", "-exit", str(TIME_SCRIPT)], folder,
                  {"ISOCHRON_LIBERTY": str(Path(library).resolve()), "ISOCHRON_NETLIST": str(Path(netlist).resolve()),
                   "ISOCHRON_PERIOD": str(CLOCK_PERIOD), "ISOCHRON_SLEW": str(INPUT_SLEW),
                   "ISOCHRON_LOAD": str(OUTPUT_LOAD), "ISOCHRON_WIRE_LOAD": model}, "sta")
    where = f"{folder / 'sta.log'}"
    sections, current, ended = {}, None, False
    for line in output.splitlines():
        if "Warning" in line or "Error" in line:
            raise FlowError(f"{where}: OpenSTA says '{line.strip()}'")
        if line.startswith("isochron report "):
            current = line.split()[-1]
            if current not in SECTIONS or current in sections:
                raise FlowError(f"{where}: unexpected OpenSTA report '{current}'")
            sections[current] = []
        elif line.strip() == "isochron end":
            ended = True
        elif current is not None:
            sections[current].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if not ended or missing:
        raise FlowError(f"{where}: OpenSTA stopped before its {', '.join(missing) or 'last'} report")
    held = bool(_HOLD_GROUP.search(Path(library).read_text()))
    found = {name: _section(name, lines, where) for name, lines in sections.items() if held or name != "hold"}
    if not held:
        found["hold"] = untimed_hold(sections["hold"], library, where)
    setup, none = found["setup"], found["none"]
    if (none["startpoint"], none["endpoint"]) != (setup["startpoint"], setup["endpoint"]):
        raise FlowError(f"{where}: the path without wire load runs {none['startpoint']} to {none['endpoint']}, "
                        f"not {setup['startpoint']} to {setup['endpoint']}")
    if setup["arrival"] <= 0:
        raise FlowError(f"{where}: the worst setup path arrives at {setup['arrival']} ns, so its wire-load share "
                        "cannot be given")
    return {"wire_load": model, "setup": setup, "hold": found["hold"], "arrival_with": setup["arrival"],
            "arrival_without": none["arrival"],
            "wire_share": (setup["arrival"] - none["arrival"]) / setup["arrival"]}


def counter_timing(library, folder):
    try:
        read_header(library)
    except HeaderError as error:
        raise FlowError(str(error)) from None
    netlist, cells, registers = map_counter(library, Path(folder) / "map")
    found = time_counter(library, netlist, Path(folder) / "sta")
    # Registers by the count bit they hold
    for analysis in ("setup", "hold"):
        path = found[analysis]
        if path.get("timed") is False:
            continue
        for point in (path["startpoint"], path["endpoint"]):
            if point not in registers:
                raise FlowError(f"{Path(folder) / 'sta' / 'sta.log'}: the {analysis} path runs from or to {point}, "
                                f"which is not a {FLOP} of {netlist}")
        path["start"], path["end"] = registers[path["startpoint"]], registers[path["endpoint"]]
    return found | {"cells": cells, "flops": len(registers), "period_ns": CLOCK_PERIOD,
                    "input_slew_ns": INPUT_SLEW, "output_load_pf": OUTPUT_LOAD}
