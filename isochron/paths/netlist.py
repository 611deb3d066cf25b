"""Timed paths built from the cells and timing groups of a Liberty file."""

from dataclasses import dataclass

from ..kit import subckt_ports
from ..spice.decks import node
from ..wires.check import SEGMENTS
from ..wires.detail import segment_lines
from ..wires.pi import make_wire
from .library import EDGES, Arc, PathError, other_edge

INVERTER = "sg13g2_inv_1"
DRIVER = "sg13g2_buf_2"
MIN_STAGES = 9
FANOUT = 4
SMALLEST_LOAD = 1e-15
LARGEST_LOAD = 300e-15
# Outputs off the path (the tail and the fanout copies) drive about one inv_1 pin. An open output
# switches so fast that its input's Miller charge is far above that of any gate in a real netlist.
OFF_PATH_LOAD = 3.552e-15
LARGE = "large"
ENABLE = "enable"
# The wired path: (stage, layer, length in um) of each wire, on a chain of inverters whose fourth
# stage is the strongest cell of the library, which drives the longest wire.
WIRED = "wired"
WIRED_ROUTES = ("pi", "spef")
WIRES = ((1, "Metal2", 10.0), (2, "Metal2", 100.0), (3, "Metal1", 100.0), (4, "Metal2", 1000.0))
WIRED_STAGES = 6
STRONG = "sg13g2_buf_8"
# The fanout-4 chain of the inverter alone, each fanout copy driving one more inverter, from driver
# edges of these slews (20 to 80 %) at the path input. Its nets carry only inverter pins, so it reads
# the pin capacitance of sg13g2_inv_1 on slow edges.
INVERTER_CHAIN = "inv_fanout4"
INVERTER_STAGES = 6
INVERTER_SLEWS = (50e-12, 400e-12)
EDGE_WORDS = {"rise": "rising", "fall": "falling"}


@dataclass(frozen=True)
class TimedPath:
    name: str
    stages: tuple
    tail: Arc
    fanout: int
    loads: tuple
    starts: tuple = EDGES
    # {stage index: Wire} on the stage's output, and how OpenSTA reads them: our pi and Elmore
    # delay, or SPEF that OpenSTA reduces itself
    wires: tuple = ()
    route: str = None
    # 20-80 % slew of a driver edge replayed at the path input, in place of the sg13g2_buf_2
    input_slew: float = None
    # An arc whose pin each fanout copy's output drives, in place of the off-path capacitor
    copy_load: Arc = None

    @property
    def wired(self):
        return dict(self.wires)

    def edges(self, start):
        """The edge at the path input and at every measured stage output."""
        if start not in self.starts:
            raise PathError(f"path {self.name} has no {start} start, only {' and '.join(self.starts)}")
        found = [start]
        for stage in self.stages:
            found.append(stage.output_edge(found[-1]))
        return found

    def enable_stages(self):
        return [(index, stage) for index, stage in enumerate(self.stages, 1) if stage.enables]

    def description(self):
        enabled = self.enable_stages()
        if enabled:
            arcs = sorted({f"{stage.cell} {stage.pin}->{stage.output}" for _, stage in enabled})
            pins = sorted({f"{EDGE_WORDS[stage.enabling_edge]} {stage.pin}" for _, stage in enabled})
            return (f"enable path through {', '.join(arcs)} between inverters, with the side pins tied once for "
                    f"each edge of the output. It has the {' and '.join(self.starts)} start only. That start gives "
                    f"every enable stage a {' or '.join(pins)}, the one edge that turns its output on, and the "
                    "other start would turn the outputs off, which no path crosses")
        if self.wires:
            placed = ", ".join(f"{wire.length:g} um of {wire.layer} after stage {index}" for index, wire in self.wires)
            how = "our pi and Elmore delays" if self.route == "pi" else "SPEF, which OpenSTA reduces itself"
            return f"wired path, {placed}, read by OpenSTA as {how} and run in ngspice as segments"
        if self.copy_load is not None:
            return (f"fanout-{self.fanout} chain of {self.stages[0].cell} alone, each copy driving one more "
                    f"{self.copy_load.cell}, from a driver edge of {self.input_slew * 1e12:g} ps")
        if self.fanout > 1:
            return f"fanout-{self.fanout} chain"
        if self.name == LARGE:
            loaded = sorted({stage.cell for stage, load in zip(self.stages, self.loads) if load > 0})
            return (f"large-load path, {max(self.loads) * 1e12:.3g} pF on the output of "
                    f"{', '.join(loaded)} between inverters")
        if any(self.loads):
            return (f"load path, {self.loads[0] * 1e15:.3g} fF to {self.loads[-1] * 1e15:.3g} fF "
                    "on every stage output")
        return "fanout-1 chain"


# Path building

def _inversions(stages):
    return sum(stage.sense == "negative_unate" for stage in stages)


def path_arcs(arcs):
    """The first timing group of each cell, pin, output and sense, in the library's order.
    An enable group counts once for each edge of its output."""
    chosen, seen = [], set()
    for arc in arcs:
        key = (arc.cell, arc.pin, arc.output, arc.sense, arc.enabled_edge)
        if key not in seen:
            seen.add(key)
            chosen.append(arc)
    return chosen


def build_paths(found, layers=None):
    """The fanout-1 chain, the fanout-4 chain and the load path, through one group a pin and sense,
    and where the library needs them the large-load path and the enable path. Given the corner's
    layer RC, the wired path follows, once for each way that OpenSTA reads its wires."""
    inverters = [arc for arc in found.arcs if arc.cell == INVERTER]
    if not inverters:
        raise PathError(f"library {found.name} has no {INVERTER}, which the chains put between the other stages")
    inverter = inverters[0]

    # Each round passes every chosen arc once. An odd number of inversions a round sends the opposite
    # edge through every arc in the next round, so one start times both edges of each arc. A pin with
    # several when groups of one sense is timed in its first group only, to keep the chains short.
    cycle = [inverter]
    for arc in path_arcs(found.arcs):
        if arc != inverter:
            cycle += [arc, inverter]
    if _inversions(cycle) % 2 == 0:
        cycle.append(inverter)
    stages = []
    while len(stages) < MIN_STAGES:
        stages += cycle
    stages = tuple(stages)
    tail = cycle[0]

    count = len(stages)
    ratio = (LARGEST_LOAD / SMALLEST_LOAD) ** (1 / (count - 1))
    loads = tuple(SMALLEST_LOAD * ratio ** index for index in range(count))
    paths = [TimedPath("fanout1", stages, tail, 1, (0.0,) * count),
             TimedPath("fanout4", stages, tail, FANOUT, (0.0,) * count),
             TimedPath("load", stages, tail, 1, loads)]

    # Each arc of a cell that drives past the load path's last load gets its own largest load,
    # between inverters.
    large = [arc for arc in path_arcs(found.arcs) if arc.max_load is not None and arc.max_load > LARGEST_LOAD * 1.001]
    if large:
        stages = [inverter]
        for arc in large:
            stages += [arc, inverter]
        if _inversions(stages) % 2 == 0:
            stages.append(inverter)
        loads = tuple(stage.max_load if stage in large else 0.0 for stage in stages)
        paths.append(TimedPath(LARGE, tuple(stages), inverter, 1, loads))

    # Each enable group, once to each output edge, between inverters that hand its pin the enabling edge.
    # The other edge would disable the output, so the path has the one start that enables every stage.
    enables = path_arcs(found.enables)
    if enables:
        start = other_edge(enables[0].enabling_edge)
        stages, edge = [inverter], enables[0].enabling_edge
        for arc in enables:
            if edge != arc.enabling_edge:
                stages.append(inverter)
                edge = other_edge(edge)
            stages.append(arc)
            edge = arc.enabled_edge
        stages.append(inverter)
        paths.append(TimedPath(ENABLE, tuple(stages), inverter, 1, (0.0,) * len(stages), (start,)))
    paths += [TimedPath(f"{INVERTER_CHAIN}_{slew * 1e12:g}ps", (inverter,) * INVERTER_STAGES, inverter, FANOUT,
                        (0.0,) * INVERTER_STAGES, input_slew=slew, copy_load=inverter) for slew in INVERTER_SLEWS]
    if layers is not None:
        paths += wired_paths(found, inverter, layers)
    return paths


def wired_paths(found, inverter, layers):
    """Inverters with wires on the outputs of the first stages, and the longest wire behind the
    library's strongest cell where it has one."""
    strong = [arc for arc in path_arcs(found.arcs) if arc.cell == STRONG]
    stages = [inverter] * WIRED_STAGES
    longest = max(WIRES, key=lambda entry: entry[2])[0]
    if strong:
        stages[longest - 1] = strong[0]
    wires = []
    for index, layer, length in WIRES:
        if layer not in layers:
            raise PathError(f"wired path: no RC of layer {layer} at this corner")
        wires.append((index, make_wire(layers[layer], length)))
    return [TimedPath(f"{WIRED}_{route}", tuple(stages), inverter, 1, (0.0,) * len(stages), EDGES,
                      tuple(wires), route) for route in WIRED_ROUTES]


# Instances

def _ties(arc):
    return {pin: f"tie{level}" for pin, level in arc.side}


def instances(path):
    """(instance, arc, {pin: net}) for every cell of the path, measured stages first."""
    found = []
    previous = "in"
    following = [*path.stages[1:], path.tail]
    for index, stage in enumerate(path.stages, 1):
        net = f"n{index}"
        found.append((f"s{index}", stage, {stage.pin: previous, **_ties(stage), stage.output: net}))
        previous = net
    found.append(("sload", path.tail, {path.tail.pin: previous, **_ties(path.tail), path.tail.output: "out"}))
    for index, stage in enumerate(path.stages, 1):
        for copy in range(1, path.fanout):
            load = following[index - 1]
            name = f"s{index}_c{copy}"
            nets = {load.pin: f"n{index}", **_ties(load)}
            if path.copy_load is None:
                found.append((name, load, nets))
                continue
            found.append((name, load, {**nets, load.output: f"{name}_out"}))
            found.append((f"{name}_load", path.copy_load, {path.copy_load.pin: f"{name}_out", **_ties(path.copy_load)}))
    return found


def tied_arcs(path):
    """(instance, tied pin, output) of every side pin. OpenSTA needs them disabled, see time_path.tcl."""
    return [(name, pin, arc.output) for name, arc, _ in instances(path) for pin, _ in arc.side]


def through_pins(path):
    return [f"s{index}/{stage.output}" for index, stage in enumerate(path.stages, 1)]


def verilog(path):
    lines = [f"module {path.name} (in, out, tie0, tie1);", "  input in;", "  input tie0;", "  input tie1;",
             "  output out;"]
    lines += [f"  wire n{index};" for index in range(1, len(path.stages) + 1)]
    lines += [f"  wire {name}_out;" for name, arc, nets in instances(path) if nets.get(arc.output) == f"{name}_out"]
    for name, arc, nets in instances(path):
        connections = [f".{pin}({nets[pin]})" for pin in arc.inputs]
        connections += [f".{pin}({nets.get(pin, '')})" for pin in arc.outputs]
        lines.append(f"  {arc.cell} {name} ({', '.join(connections)});")
    return "\n".join(lines + ["endmodule", ""])


def far_net(index):
    return f"n{index}_far"


def wire_loads(path):
    """{stage index: (instance, input pin)} of the pin at the far end of each wire."""
    found = {}
    for index, _ in path.wires:
        net = f"n{index}"
        for name, arc, nets in instances(path):
            if nets.get(arc.pin) == net:
                found[index] = (name, arc.pin)
    return found


def spice_instances(kit, path):
    """The cells of the path behind its input driver: the sg13g2_buf_2 from the ramp, or a link that
    puts the ramp source's replayed driver edge on the path input itself."""
    cells = [("buf", DRIVER, {"A": "ramp", "X": "in"}, ())] if path.input_slew is None else []
    far = {f"n{index}": far_net(index) for index, _ in path.wires}
    for name, arc, nets in instances(path):
        nets = {pin: far.get(net, net) if pin != arc.output else net for pin, net in nets.items()}
        cells.append((name, arc.cell, nets, arc.outputs))
    lines = []
    for name, cell, nets, outputs in cells:
        wired = {pin.upper(): net for pin, net in nets.items()}
        ports = []
        for port in subckt_ports(kit, cell):
            if port.upper() in ("VDD", "VSS"):
                ports.append(port.lower())
            elif port.upper() in wired:
                net = wired[port.upper()]
                ports.append({"tie0": "vss", "tie1": "vdd"}.get(net, node(net)))
            elif port in outputs:
                ports.append(f"{name}_{node(port)}")
            else:
                raise PathError(f"path {path.name}: {cell} port {port} of instance {name} is left unconnected")
        lines.append(f"x{name} {' '.join(ports)} {cell}")
    if path.input_slew is not None:
        lines.insert(0, f"vlink {node('ramp')} {node('in')} 0")
    return "\n".join(lines)


def off_path_outputs(path):
    """Nets of every output that no measured stage reads."""
    found = []
    for name, arc, nets in instances(path):
        for output in arc.outputs:
            if name == "sload":
                found.append(nets[output])
            elif output not in nets:
                found.append(f"{name}_{node(output)}")
    return found


def spice_loads(path):
    lines = [f"cload{index} n{index} 0 {load:.6e}" for index, load in enumerate(path.loads, 1) if load > 0]
    lines += [f"coff_{net} {net} 0 {OFF_PATH_LOAD:.6e}" for net in off_path_outputs(path)]
    for index, wire in path.wires:
        lines += segment_lines(f"wire{index}", f"n{index}", far_net(index), wire, SEGMENTS)
    return "\n".join(lines)
