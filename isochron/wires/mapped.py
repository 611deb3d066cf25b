"""A small design mapped by Yosys with one of our libraries and timed by OpenSTA with its wire-load model."""

import os
import re
import subprocess
from pathlib import Path

from ..liberty.header import HeaderError, library_group
from ..liberty.reader import text
from .flow import FLOW, TIMEOUT, FlowError, _tail

SOURCE = FLOW / "next_state.v"
MAP_SCRIPT = FLOW / "map.tcl"
TIME_SCRIPT = FLOW / "time_mapped.tcl"
# About a fanout-1 edge at the inputs, and one sg13g2_inv_1 pin on every output
INPUT_SLEW = 0.05
OUTPUT_LOAD = 0.0035

_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time$")
_POINT = re.compile(r"^(Startpoint|Endpoint): (\S+)")
_CELL = re.compile(r"\((sg13g2_\w+)\)$")


def _run(command, folder, environment, label):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, cwd=folder, env=os.environ | {"TMPDIR": "/tmp"} | environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise FlowError(f"{label} ({command[0]}) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{label} did not finish within {TIMEOUT} s in {folder}") from None
    (folder / f"{label}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"{label} exited with status {done.returncode} in {folder}. Last output:\n{_tail(done.stdout)}")
    return done.stdout


def wire_load_name(library):
    try:
        name = text(library_group(library).get("default_wire_load"))
    except HeaderError as error:
        raise FlowError(str(error)) from None
    if not name:
        raise FlowError(f"{library}: no default_wire_load, so the mapped design has no wire-load model to take")
    return name


def map_design(library, folder):
    """The next-state logic mapped with the library's cells; returns the netlist and {cell: count}."""
    folder = Path(folder)
    netlist = folder / "next_state.v"
    netlist.unlink(missing_ok=True)
    output = _run(["yosys", "-c", str(MAP_SCRIPT)], folder,
                  {"ISOCHRON_SOURCE": str(SOURCE), "ISOCHRON_LIBERTY": str(Path(library).resolve()),
                   "ISOCHRON_NETLIST": str(netlist.resolve())}, "yosys")
    for line in output.splitlines():
        if line.startswith(("Warning:", "ERROR:")):
            raise FlowError(f"{folder / 'yosys.log'}: Yosys says '{line.strip()}'")
    if not netlist.is_file():
        raise FlowError(f"{folder}: Yosys wrote no netlist. Last output:\n{_tail(output)}")
    cells = {}
    for name in re.findall(r"^\s*(sg13g2_\w+)\s", netlist.read_text(), re.M):
        cells[name] = cells.get(name, 0) + 1
    if not cells:
        raise FlowError(f"{netlist}: Yosys mapped the design to no cell of {library}")
    return netlist, cells


def _section(lines, where):
    found = {"cells": 0}
    for line in lines:
        point = _POINT.match(line.strip())
        if point:
            found[point.group(1).lower()] = point.group(2)
        arrival = _ARRIVAL.match(line)
        if arrival:
            found["arrival"] = float(arrival.group(1))
        if _CELL.search(line.strip()):
            found["cells"] += 1
    for key in ("startpoint", "endpoint", "arrival"):
        if key not in found:
            raise FlowError(f"{where}: the OpenSTA report has no {key}")
    return found


def time_design(library, netlist, folder):
    """The worst path without and with the library's default wire-load model, in ns. Any warning fails."""
    folder = Path(folder)
    model = wire_load_name(library)
    output = _run(["sta", "-no_init", "-no_splash", "-exit", str(TIME_SCRIPT)], folder,
                  {"ISOCHRON_LIBERTY": str(Path(library).resolve()), "ISOCHRON_NETLIST": str(Path(netlist).resolve()),
                   "ISOCHRON_SLEW": str(INPUT_SLEW), "ISOCHRON_LOAD": str(OUTPUT_LOAD),
                   "ISOCHRON_WIRE_LOAD": model}, "sta")
    where = f"{folder / 'sta.log'}"
    sections, current, ended = {}, None, False
    for line in output.splitlines():
        if "Warning" in line or "Error" in line:
            raise FlowError(f"{where}: OpenSTA says '{line.strip()}'")
        if line.startswith("isochron report "):
            current = line.split()[-1]
            sections[current] = []
        elif line.strip() == "isochron end":
            ended = True
        elif current is not None:
            sections[current].append(line)
    if not ended or set(sections) != {"none", "wire_load"}:
        raise FlowError(f"{where}: OpenSTA stopped before both reports were written")
    return {"wire_load": model, "without": _section(sections["none"], where),
            "with": _section(sections["wire_load"], where)}


def mapped_timing(library, folder):
    netlist, cells = map_design(library, Path(folder) / "map")
    found = time_design(library, netlist, Path(folder) / "sta")
    return found | {"cells": cells, "input_slew_ns": INPUT_SLEW, "output_load_pf": OUTPUT_LOAD}
