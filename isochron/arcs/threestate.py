"""Three-state outputs: the enabled device, the output's capacitance with its driver off, and the
two checks behind the disable tables, which signoff does not simulate."""

from dataclasses import dataclass

import numpy as np

from ..kit import KitError, subckt_devices
from ..spice import pull
from ..spice.decks import OPTIONS, node, pwl_command
from ..spice.session import SpiceError
from .capacitance import driver_edge
from .measure import NotCrossed, OFF_FRACTION, crossings
from .tables import allowed_error

START = 20e-12
WINDOW_DOUBLINGS = 4
SETTLE = 100e-12
STEPS_PER_SLEW = 25
SMALLEST_STEP = 0.2e-12

# The output counts as moved once it is this close to its new rail, as a share of the supply.
SETTLED = 0.01

# Doubling the disable bench's pull may move a disable table point by 1 % or 0.5 ps, whichever is
# larger, the rule by which two tables agree. The Z-high disable of ebufn_2 is under 1 ps at the
# fastest slews, where 1 % is below the time step.
PULL_FRACTION = 0.01
PULL_FLOOR = 0.5e-12

# Points of the DC sweep over the supply in the second bench
SWEEP_POINTS = 481


class ThreeStateError(RuntimeError):
    pass


# Enabled device

@dataclass(frozen=True)
class Device:
    """One transistor of the cell's subcircuit, as the disable runs read it."""

    instance: str
    model: str
    gate: str
    channel: str

    @property
    def current(self):
        """Channel current of the PSP instance inside the kit's device subcircuit."""
        return f"@n.xdut.{self.instance.lower()}.n{self.model.lower()}[ids]"

    def gate_node(self, ports):
        if any(port.upper() == self.gate.upper() for port in ports):
            return node(self.gate)
        return f"xdut.{self.gate.lower()}"

    @property
    def off_rising(self):
        """A PMOS turns off as its gate rises, an NMOS as it falls."""
        return self.channel == "p"


def _channel(model):
    lower = model.lower()
    if "pmos" in lower:
        return "p"
    if "nmos" in lower:
        return "n"
    return None


def _distances(start, devices, ports):
    """Channel steps from one net to every net it reaches, never through a port other than start."""
    found, queue = {start: 0}, [start]
    while queue:
        net = queue.pop(0)
        if net != start and net in ports:
            continue
        for _, nodes, _ in devices:
            drain, source = nodes[0].upper(), nodes[2].upper()
            for here, there in ((drain, source), (source, drain)):
                if here == net and there not in found:
                    found[there] = found[net] + 1
                    queue.append(there)
    return found


def enabled_device(kit, cell, ports, output, pin, level):
    """The output-stage transistor that pin switches on the side that drives output to level.

    The stage is the stack of one channel type between the output and its rail. The device is the
    one of that stack whose gate is the pin or a net that a stage of the pin drives.
    """
    channel, rail = ("p", "VDD") if level else ("n", "VSS")
    devices = subckt_devices(kit, cell)
    stack = [device for device in devices if _channel(device[2]) == channel]
    names = {port.upper() for port in ports}
    from_output = _distances(output.upper(), stack, names)
    if rail not in from_output:
        raise KitError(f"{kit.netlist}: {cell} has no {channel}MOS path from {output} to {rail}")
    from_rail = _distances(rail, stack, names)
    length = from_output[rail]
    on_path = []
    for device in stack:
        drain, source = device[1][0].upper(), device[1][2].upper()
        for near, far in ((drain, source), (source, drain)):
            if from_output.get(near, -99) + 1 + from_rail.get(far, -99) == length:
                on_path.append(device)
                break
    driven = {net.upper() for _, nodes, _ in devices if nodes[1].upper() == pin.upper()
              for net in (nodes[0], nodes[2])} - {"VDD", "VSS"}
    switched = [device for device in on_path if device[1][1].upper() == pin.upper() or device[1][1].upper() in driven]
    if len(switched) != 1:
        found = ", ".join(device[0] for device in switched) or "none"
        raise KitError(f"{kit.netlist}: {cell} output stage to {rail} has {len(switched)} devices that {pin} switches "
                       f"({found}), and the disable bench needs exactly one")
    instance, nodes, model = switched[0]
    return Device(instance, model, nodes[1], channel)


# Output capacitance with the driver off

def output_fields(kit, corner, condition, cell, ports, output, inputs, extra=None):
    sources = "\n".join(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in inputs)

    def port(name):
        if name.upper() in ("VDD", "VSS"):
            return name.lower()
        return node(name)

    return dict(driver=condition.driver, cell=cell, output=output, output_node=node(output), corner=corner.name,
                corner_lib=kit.corner_lib, mos=corner.mos, netlist=kit.netlist, temp=corner.temp, options=OPTIONS,
                vdd=corner.vdd, sources=sources, ports=" ".join(port(name) for name in ports),
                extra=f'.include "{extra}"' if extra else "")


def _tmax(edge):
    return max(SMALLEST_STEP, min(edge.slew, max(10e-12, edge.slew / 5)) / STEPS_PER_SLEW)


def output_charge(bench, corner, edges, condition, direction, state, output, label):
    """Charge over swing into the output while the driver behind `condition` moves it one way.

    The charge flows through a sense source at the output and is divided by the swing that the
    output actually made, so the driver's last millivolts do not bias it.
    """
    vdd = corner.vdd
    edge = driver_edge(edges, direction, condition.slew)
    times, volts = edge.pwl(START, vdd)
    lines = [pwl_command("vdrive", [0.0, *times], [volts[0], *volts])]
    lines += [pwl_command(f"v{node(pin)}", [0.0, 1.0], [level * vdd] * 2) for pin, level in state]
    stop = START + edge.duration + SETTLE + 4 * max(10e-12, edge.slew / 5)
    key = bench.key(lines + [f"output charge window {stop:.6e}"])
    if bench.cache is not None:
        found = bench.cache.get(key)
        if found is not None:
            return found["capacitance"], True
    rising = direction == "rise"
    for _ in range(WINDOW_DOUBLINGS + 1):
        try:
            vectors = bench.simulate(lines, stop, _tmax(edge), [node(output), "vsense#branch"])
        except SpiceError as error:
            raise ThreeStateError(f"{label}: {error}") from None
        moved = vectors[node(output)]
        start_ok = moved[0] <= SETTLED * vdd if rising else moved[0] >= (1 - SETTLED) * vdd
        if not start_ok:
            raise ThreeStateError(f"{label}: the output starts at {moved[0]:.4g} V, not at its rail")
        if (moved[-1] >= (1 - SETTLED) * vdd) if rising else (moved[-1] <= SETTLED * vdd):
            break
        stop *= 2
    else:
        raise ThreeStateError(f"{label}: the output ends at {moved[-1]:.4g} V after {WINDOW_DOUBLINGS} doublings "
                              "of the window")
    swing = moved[-1] - moved[0]
    value = float(np.trapezoid(vectors["vsense#branch"], vectors["time"]) / swing)
    if not np.isfinite(value) or value <= 0:
        raise ThreeStateError(f"{label}: charge over swing is {value!r} F")
    if bench.cache is not None:
        bench.cache.put(key, {"capacitance": value})
    return value, False


def output_runs(bench, kit, corner, edges, condition, cell, ports, output, inputs, states, extra=None):
    """{(state, direction): farads} of one three-state output behind one driver condition."""
    label = f"{cell} {output} behind {condition.label} at {corner.name}"
    try:
        bench.use(f"outcap_{corner.name}_{condition.driver}_{cell}_{node(output)}", "outcap.sp",
                  **output_fields(kit, corner, condition, cell, ports, output, inputs, extra))
    except SpiceError as error:
        raise ThreeStateError(f"{label}: ngspice cannot load the bench: {error}") from None
    found, hits = {}, 0
    for state in states:
        levels = " ".join(f"{pin}={level}" for pin, level in state)
        for direction in ("rise", "fall"):
            found[(state, direction)], hit = output_charge(bench, corner, edges, condition, direction, state, output,
                                                           f"{label} [{levels}] {direction}")
            hits += hit
    return found, hits


# Second bench of the disable tables

def check_fields(kit, corner, cell, ports, inputs, pin, output, device, network, transient):
    """The cell with DC inputs (the pin a PWL source in a transient) and the given network on its output."""
    sources = []
    for name in inputs:
        if name == pin and transient:
            sources.append(f"v{node(name)} {node(name)} 0 pwl(0 0 1 0)")
        else:
            sources.append(f"v{node(name)} {node(name)} 0 0")

    def port(name):
        if name.upper() in ("VDD", "VSS"):
            return name.lower()
        return node(name)

    gate = device.gate_node(ports)
    saves = [f"v({gate})", f"v({node(output)})"] + ([] if transient else [device.current])
    return dict(device=device.instance, cell=cell, output=output, corner=corner.name, corner_lib=kit.corner_lib,
                mos=corner.mos, netlist=kit.netlist, temp=corner.temp, options=OPTIONS, vdd=corner.vdd,
                sources="\n".join(sources), ports=" ".join(port(name) for name in ports),
                output_network="\n".join(network), saves=" ".join(dict.fromkeys(saves)))


def off_level(sweep, gate, current, fraction=OFF_FRACTION):
    """The gate voltage at which a DC current swept from its on value first falls to `fraction` of it."""
    sweep, gate, current = (np.asarray(values, float) for values in (sweep, gate, current))
    if len(current) < 2 or current[0] == 0 or not np.all(np.isfinite(current)):
        raise NotCrossed("the DC sweep gives no on current")
    share = current / current[0]
    index = np.nonzero((share[:-1] > fraction) & (share[1:] <= fraction))[0]
    if len(index) == 0:
        raise NotCrossed(f"the DC current never falls to {fraction:g} of its on value over the sweep")
    i = int(index[0])
    part = (share[i] - fraction) / (share[i] - share[i + 1])
    return float(gate[i] + part * (gate[i + 1] - gate[i]))


def disable_check(bench, kit, corner, header, edges, cell, ports, inputs, pin, output, side, level, device, slews,
                  input_edge):
    """[delay per slew] of the disable by a DC sweep and a transient of the enabled device's gate.

    The DC sweep of the pin, with the output pulled as in the table's bench, gives the gate voltage
    at which the device's quasi-static current is 10 % of its on value. A transient with the output
    held at its on level by an ideal source then times the gate's crossing of that voltage from the
    pin's 50 % point. The channel current follows its terminal voltages without delay in the model,
    so both time the instant at which the device current falls to 10 %.
    """
    vdd = corner.vdd
    label = f"{cell} {pin}->{output} disable check [{' '.join(f'{n}={v}' for n, v in side)}] at {corner.name}"
    opposite = 0.0 if level else vdd
    rising = input_edge == "rise"
    levels = [pwl_command(f"v{node(name)}", [0.0, 1.0], [value * vdd] * 2) for name, value in side]
    gate = device.gate_node(ports)
    hits = 0

    # DC sweep with the table bench's pull
    network = [f"rcheck {node(output)} checkrail {pull.DISABLE_PULL:.6e}", f"vcheckrail checkrail 0 {opposite:.6e}"]
    try:
        bench.use(f"disable_dc_{corner.name}_{cell}_{device.instance}", "disable_check.sp",
                  **check_fields(kit, corner, cell, ports, inputs, pin, output, device, network, False))
    except SpiceError as error:
        raise ThreeStateError(f"{label}: ngspice cannot load the DC bench: {error}") from None
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    sweep = f"dc v{node(pin)} {low:.6g} {high:.6g} {(high - low) / (SWEEP_POINTS - 1):.6g}"
    dc_lines = [f"alter v{node(name)} = {value * vdd:.6e}" for name, value in side]
    key = bench.key(dc_lines + [sweep])
    found = bench.cache.get(key) if bench.cache is not None else None
    if found is None:
        try:
            vectors = bench.sweep(dc_lines, sweep, [gate, node(output), device.current])
            found = {"level": off_level(vectors["sweep"], vectors[gate], vectors[device.current]),
                     "on": float(vectors[node(output)][0])}
        except SpiceError as error:
            raise ThreeStateError(f"{label}: DC sweep failed: {error}") from None
        except NotCrossed as error:
            raise ThreeStateError(f"{label}: {error}") from None
        if bench.cache is not None:
            bench.cache.put(key, found)
    else:
        hits += 1

    # transients of the gate with the output held
    held = [f"vcheckhold {node(output)} 0 {found['on']:.6e}"]
    try:
        bench.use(f"disable_tran_{corner.name}_{cell}_{device.instance}", "disable_check.sp",
                  **check_fields(kit, corner, cell, ports, inputs, pin, output, device, held, True))
    except SpiceError as error:
        raise ThreeStateError(f"{label}: ngspice cannot load the transient bench: {error}") from None
    delays = []
    for slew in slews:
        edge = edges[input_edge][slew]
        times, volts = edge.pwl(START, vdd)
        lines = levels + [pwl_command(f"v{node(pin)}", [0.0, *times], [volts[0], *volts])]
        input_time = edge.middle(START, header.input_fraction(input_edge))
        stop = START + edge.duration + SETTLE
        key = bench.key(lines + [f"gate window {stop:.6e}"])
        cached = bench.cache.get(key) if bench.cache is not None else None
        if cached is not None:
            delays.append(cached["delay"])
            hits += 1
            continue
        for _ in range(WINDOW_DOUBLINGS + 1):
            try:
                vectors = bench.simulate(lines, stop, _tmax(edge), [gate])
            except SpiceError as error:
                raise ThreeStateError(f"{label}, slew {slew * 1e12:.4g} ps: {error}") from None
            crossed = crossings(vectors["time"], vectors[gate], found["level"], device.off_rising)
            settled = vectors[gate][-1] > found["level"] if device.off_rising else vectors[gate][-1] < found["level"]
            if len(crossed) and settled:
                break
            stop *= 2
        else:
            raise ThreeStateError(f"{label}, slew {slew * 1e12:.4g} ps: the gate of {device.instance} never passes "
                                  f"{found['level']:.4g} V after {WINDOW_DOUBLINGS} doublings of the window")
        delay = float(crossed[-1]) - input_time
        if bench.cache is not None:
            bench.cache.put(key, {"delay": delay})
        delays.append(delay)
    return {"delays": delays, "gate_level": found["level"], "on_level": found["on"], "hits": hits}


def check_rows(cell, pin, output, edge, slews, load, table_column, delays):
    """The disable table at one load against the second bench, within 5 % or 2 ps of the check."""
    if len(table_column) != len(slews) or len(delays) != len(slews):
        raise ThreeStateError(f"{cell} {pin}->{output} {edge}: {len(table_column)} table values and {len(delays)} "
                              f"checks for {len(slews)} slews")
    rows = []
    for slew, table, check in zip(slews, table_column, delays):
        if not (np.isfinite(table) and np.isfinite(check)):
            raise ThreeStateError(f"{cell} {pin}->{output} {edge} at {slew * 1e12:.4g} ps: no finite delay to compare")
        rows.append({"cell": cell, "pin": pin, "output": output, "edge": edge, "slew": slew, "load": load,
                     "table": table, "check": check, "ratio": abs(table - check) / allowed_error(check),
                     "error_ps": (table - check) * 1e12})
    return rows


def pull_change(main, doubled):
    """(worst ratio, slew index, load index, main, doubled) of two tables against 1 % or 0.5 ps."""
    first, second = np.asarray(main, float), np.asarray(doubled, float)
    if first.shape != second.shape or not first.size:
        raise ThreeStateError(f"tables of shapes {first.shape} and {second.shape} cannot be compared")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ThreeStateError("a table holds a non-finite value")
    ratio = np.abs(second - first) / np.maximum(PULL_FRACTION * np.abs(first), PULL_FLOOR)
    row, column = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
    return float(ratio[row, column]), int(row), int(column), float(first[row, column]), float(second[row, column])
