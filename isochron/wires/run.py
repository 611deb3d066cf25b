"""isochron wires: a corner's layer RC for OpenROAD and the pi check in ngspice."""

import json
import os
import re
import sys
from pathlib import Path

from ..corners import load_corner, load_corners
from ..kit import KitError, find_kit
from ..liberty.header import HeaderError, read_header
from ..liberty.writer import write_atomic
from ..reports import commit, pending_rows
from ..spice.bench import Bench
from ..spice.session import SpiceError
from .check import BOUND_FLOOR, BOUND_FRACTION, SWAP_MARGIN, WireCheckError, pi_check
from .layers import LayerError, corner_layers, layer_tcl, variant_of
from .loadreport import ERRORS as LOAD_ERRORS
from .loadreport import markdown as load_markdown
from .loadreport import wire_load_summary
from .pi import WireError
from .wireload import LAYERS as LOAD_LAYERS
from .wireload import model_text, score, score_problems

# The OpenROAD flow's correlated values for this kit, shown beside ours as a reference only
FLOW_RC = Path("platforms") / "ihp-sg13g2" / "setRC.tcl"
_FLOW_LINE = re.compile(r"^\s*set_layer_rc\s+-layer\s+(\S+)\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)\s*$")


def flow_reference(flow_home=None):
    """{layer: (kohm/um, pF/um)} of the flow platform's setRC.tcl, or None with the reason."""
    home = flow_home or os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    path = Path(home) / FLOW_RC
    try:
        text = path.read_text()
    except OSError as error:
        return None, f"{path} was not read ({error.strerror})"
    found = {}
    for line in text.splitlines():
        match = _FLOW_LINE.match(line)
        if match:
            try:
                found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
            except ValueError:
                return None, f"{path}: '{line.strip()}' does not read as numbers"
    if not found:
        return None, f"{path} holds no set_layer_rc line of a layer"
    return found, str(path)


def wires_summary(kit, corner, header, build, command):
    layers = corner_layers(kit, corner)
    bench = Bench(kit, Path(build) / "run" / "wires" / corner.name, None, "wires")
    check = pi_check(bench, kit, corner, header, layers)
    reference, source = flow_reference()
    model, load = wire_load_summary(Path(build) / "wires" / "flow", kit)
    load["resistance"] = sum(layers[layer].resistance for layer in LOAD_LAYERS) / len(LOAD_LAYERS) / 1e3
    load["capacitance"] = sum(layers[layer].capacitance for layer in LOAD_LAYERS) / len(LOAD_LAYERS) / 1e-12
    return layers, model, {
        "corner": corner.name, "mos": corner.mos, "vdd": corner.vdd, "temp": corner.temp, "rc": corner.rc,
        "variant": variant_of(corner), "extrapolated": corner.extrapolated, "commit": commit(), "command": command,
        "rules": str(kit.magic_tech), "lef": str(kit.tech_lef),
        "layers": [{"layer": layer, "width": found.width, "pitch": found.pitch, "sheet": found.sheet,
                    "temperature_factor": found.temperature_factor, "resistance": found.resistance,
                    "alone": found.alone, "one_neighbour": found.one_neighbour,
                    "both_neighbours": found.both_neighbours,
                    "flow": list(reference[layer]) if reference and layer in reference else None}
                   for layer, found in layers.items()],
        "flow_source": source, "flow_read": reference is not None,
        "pi_check": check, "ngspice": bench.version, "runs": bench.runs, "wire_load": load,
    }


def printed(summary):
    check = summary["pi_check"]
    lines = [f"{summary['corner']}: {summary['rc']} RC, variant {summary['variant']}, {summary['temp']:g} C"
             + (", temperature outside -40 to 125 C, extrapolated" if summary["extrapolated"] else ""),
             f"{'layer':<10} {'R (ohm/um)':>11} {'C (aF/um)':>10}"]
    for row in summary["layers"]:
        lines.append(f"{row['layer']:<10} {row['resistance']:>11.4g} {row['one_neighbour'] * 1e18:>10.1f}")
    worst, least = check["worst"], check["swap_least"]
    lines.append(f"{summary['corner']}: pi against {check['segments']} segments behind {check['driver']}, "
                 f"{check['length_um']:g} um of {check['layer']}: worst {worst['edge']} {worst['quantity']} "
                 f"{worst['ratio']:.2f} of the bound; swapped pi {least['ratio']:.2f} bounds at least; "
                 f"{check['segment_rule']['count']} segments meet the segment rule")
    load = summary["wire_load"]
    lines.append(f"wire load: {load['cells']} cells, fanout lengths "
                 + ", ".join(f"{fanout}: {entry['length']:.3f} um" for fanout, entry in load["model"].items())
                 + f"; median error on the second placement {100 * load['median']:.1f} % against "
                 f"{100 * load['bound']:g} %: " + ("pass" if load["passed"] else "FAIL"))
    found = load["score"]
    lines.append(f"wire load score: median {100 * found['median']:.1f} % over {len(load['scores'])} other pin "
                 f"orders, {found['within']} within {100 * load['bound']:g} % (aim {found['goal']})")
    return "\n".join(lines)


def problems(summary):
    check = summary["pi_check"]
    found = []
    if not check["passed"]:
        worst = check["worst"]
        found.append(f"{summary['corner']}: the pi misses the segments by {worst['ratio']:.2f} of the "
                     f"{100 * BOUND_FRACTION:g} % or {BOUND_FLOOR * 1e12:g} ps bound ({worst['edge']} "
                     f"{worst['quantity']}, {worst['pi'] * 1e12:.2f} ps against {worst['segments'] * 1e12:.2f} ps)")
    if not check["swap_seen"]:
        least = check["swap_least"]
        found.append(f"{summary['corner']}: a pi with its capacitors swapped moves the driver's 50 % time by only "
                     f"{least['ratio']:.2f} bounds ({least['edge']} edge), short of {SWAP_MARGIN:g}, so the check "
                     "could not catch that fault")
    load = summary["wire_load"]
    if not load["passed"]:
        found.append(f"{summary['corner']}: the wire-load model misses the second placement by a median of "
                     f"{100 * load['median']:.2f} % over fanouts, past the bound of {100 * load['bound']:g} %")
    return found


def wires_command(arguments):
    command = f"isochron wires --corner {arguments.corner}"
    if arguments.json:
        Path(arguments.json).unlink(missing_ok=True)
    try:
        listed, faults = pending_rows(arguments.pending)
        kit = find_kit()
        corners = load_corners(arguments.corners, kit)
        corner = load_corner(arguments.corners, kit, arguments.corner)
        header = read_header(kit.typ_liberty)
        layers, model, summary = wires_summary(kit, corner, header, arguments.build, command)
        report = None
        if arguments.report:
            rows = []
            for other in corners.values():
                found = corner_layers(kit, other)
                rows.append((other.name, other.rc, other.temp,
                             sum(found[layer].resistance for layer in LOAD_LAYERS) / len(LOAD_LAYERS) / 1e3,
                             sum(found[layer].capacitance for layer in LOAD_LAYERS) / len(LOAD_LAYERS) / 1e-12))
            report = load_markdown(summary["wire_load"], rows, f"isochron wires --corner {corner.name}",
                                   summary["commit"], kit.typ_liberty)
    except (LayerError, WireError, WireCheckError, KitError, HeaderError, SpiceError,
            OSError, *LOAD_ERRORS) as error:
        print(f"isochron wires: {error}", file=sys.stderr)
        return 2
    write_atomic(arguments.tcl, layer_tcl(corner, layers, command))
    if arguments.model:
        write_atomic(arguments.model, model_text(model, "isochron wires"))
    if report:
        write_atomic(arguments.report, report)
    if arguments.json:
        write_atomic(arguments.json, json.dumps(summary, indent=1) + "\n")
    print(printed(summary))
    faults += problems(summary)
    faults += score_problems(score(summary["wire_load"]["scores"]), dict(listed), arguments.pending)
    for problem in faults:
        print(f"isochron wires: {problem}", file=sys.stderr)
    return 1 if faults else 0
