"""The reduced pi against the segmented wire behind a strong driver, in ngspice."""

from dataclasses import dataclass

from ..arcs.measure import NotCrossed, output_edge
from ..kit import subckt_ports
from ..spice.bench import pwl_command
from ..spice.decks import OPTIONS
from ..spice.session import SpiceError
from .detail import SEGMENT_BOUND, pi_lines, segment_count, segment_lines
from .pi import Pi, WireError, make_wire, pi_model

# The driver must be strong against the wire. Behind sg13g2_inv_1 (3 to 4 kohm) a pi with its two
# capacitors swapped moves the driver's 50 % time by about 2 %, inside the bound, so the check
# could not see that fault. sg13g2_buf_8 is about 0.5 kohm.
DRIVER = "sg13g2_buf_8"
LAYER = "Metal2"
LENGTH = 1000.0
# Segments of every detailed wire. The check shows at each corner that doubling them moves the
# far-end delay of its wire, the longest that we build, by less than SEGMENT_BOUND.
SEGMENTS = 8
BOUND_FRACTION = 0.05
BOUND_FLOOR = 2e-12
# The swapped pi must move the driver's 50 % time by at least this many bounds, or the check
# could not tell a swapped pi from a right one.
SWAP_MARGIN = 2.0

START = 50e-12
RAMP = 50e-12
WINDOW = 4e-9
TIME_STEP = 1e-12
WINDOW_DOUBLINGS = 3


class WireCheckError(RuntimeError):
    pass


@dataclass
class EdgeFigure:
    delay: float
    slew: float
    far_delay: float = None


def bound(reference):
    return max(BOUND_FRACTION * abs(reference), BOUND_FLOOR)


def swapped(pi):
    return Pi(pi.far, pi.resistance, pi.near)


def _fields(kit, corner, load_name, load_lines, saves):
    ports = []
    for port in subckt_ports(kit, DRIVER):
        name = port.upper()
        if name in ("VDD", "VSS"):
            ports.append(port.lower())
        elif name == "A":
            ports.append("in")
        elif name == "X":
            ports.append("drv")
        else:
            raise WireCheckError(f"{kit.netlist}: {DRIVER} port {port} is neither A, X nor a supply")
    return dict(driver=DRIVER, load_name=load_name, corner=corner.name, corner_lib=kit.corner_lib, mos=corner.mos,
                netlist=kit.netlist, temp=corner.temp, options=OPTIONS, vdd=corner.vdd, ports=" ".join(ports),
                load="\n".join(load_lines), saves=" ".join(saves))


def run_edges(bench, kit, corner, header, load_name, load_lines, far=None):
    """{edge: EdgeFigure} at the driver output, and at the node far where given, for both input edges."""
    saves = ["v(in)", "v(drv)", *([f"v({far})"] if far else [])]
    try:
        bench.use(f"wire_{corner.name}_{load_name.replace(' ', '_')}", "wire.sp",
                  **_fields(kit, corner, load_name, load_lines, saves))
    except SpiceError as error:
        raise WireCheckError(f"wire bench at {corner.name}, {load_name}: ngspice cannot load the deck: {error}") from None
    vdd = corner.vdd
    found = {}
    for edge in ("rise", "fall"):
        low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        input_time = START + RAMP * header.input_fraction(edge)
        window = WINDOW
        for _ in range(WINDOW_DOUBLINGS + 1):
            stop = START + window
            ramp = pwl_command("vin", [0.0, START, START + RAMP, stop], [low, low, high, high])
            what = f"wire bench at {corner.name}, {load_name}, {edge} edge"
            try:
                vectors = bench.simulate([ramp], stop, TIME_STEP, saves[1:])
                delay, slew = output_edge(vectors["time"], vectors["v(drv)"], vdd, edge == "rise", input_time, header)
                far_delay = None
                if far:
                    far_delay, _ = output_edge(vectors["time"], vectors[f"v({far})"], vdd, edge == "rise",
                                               input_time, header)
            except NotCrossed:
                window *= 2
                continue
            except SpiceError as error:
                raise WireCheckError(f"{what}: ngspice run failed: {error}") from None
            found[edge] = EdgeFigure(delay, slew, far_delay)
            break
        else:
            raise WireCheckError(f"{what}: the edge is not complete after {WINDOW_DOUBLINGS} doublings of the window")
    return found


def compare(reference, other):
    """Worst ratio to the bound over both edges of the 50 % time and the slew, with its row."""
    rows = []
    for edge, figure in reference.items():
        for quantity in ("delay", "slew"):
            expected, found = getattr(figure, quantity), getattr(other[edge], quantity)
            rows.append({"edge": edge, "quantity": quantity, "segments": expected, "pi": found,
                         "ratio": abs(found - expected) / bound(expected)})
    return max(rows, key=lambda row: row["ratio"]), rows


def pi_check(bench, kit, corner, header, layers, segments=SEGMENTS):
    """The pi, the swapped pi and the segments of LENGTH um of LAYER behind DRIVER, plus the segment rule."""
    wire = make_wire(layers[LAYER], LENGTH)
    pi = pi_model(wire)
    if pi.resistance <= 0:
        raise WireError(f"{LAYER} wire of {LENGTH:g} um has no resistance at {corner.name}")

    def far_delay(count):
        found = run_edges(bench, kit, corner, header, f"{count} segments",
                          segment_lines("w", "drv", "far", wire, count), far="far")
        return found["rise"].far_delay

    count, far_delays = segment_count(far_delay, start=1)
    if count > segments:
        raise WireCheckError(f"at {corner.name} the {LENGTH:g} um {LAYER} wire needs {count} segments before a "
                             f"doubling moves its delay by less than {100 * SEGMENT_BOUND:g} %, more than the "
                             f"{segments} that every wire is built with")
    detailed = run_edges(bench, kit, corner, header, f"{segments} segments",
                         segment_lines("w", "drv", "far", wire, segments), far="far")
    reduced = run_edges(bench, kit, corner, header, "the pi", pi_lines("w", "drv", pi))
    exchanged = run_edges(bench, kit, corner, header, "the swapped pi", pi_lines("w", "drv", swapped(pi)))
    worst, rows = compare(detailed, reduced)
    swap_rows = [row for row in compare(detailed, exchanged)[1] if row["quantity"] == "delay"]
    least_swap = min(swap_rows, key=lambda row: row["ratio"])
    return {"corner": corner.name, "driver": DRIVER, "layer": LAYER, "length_um": LENGTH,
            "resistance": wire.resistance, "capacitance": wire.capacitance,
            "pi": {"near": pi.near, "resistance": pi.resistance, "far": pi.far},
            "segments": segments, "segment_rule": {"count": count, "far_delays": {str(key): value for key, value
                                                                                  in sorted(far_delays.items())}},
            "rows": rows, "worst": worst, "passed": worst["ratio"] <= 1,
            "swapped_rows": swap_rows, "swap_least": least_swap, "swap_seen": least_swap["ratio"] >= SWAP_MARGIN}
