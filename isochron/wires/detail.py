"""The wire itself: symmetric RC segments for ngspice and a detailed net for SPEF."""

import math

from .pi import WireError

# Doubling the segment count must move the delay on the longest wire by less than this.
SEGMENT_BOUND = 0.005
MOST_SEGMENTS = 256


def segment_lines(name, near, far, wire, segments):
    """ngspice lines of `segments` sections C/2n, R/n, C/2n between the nodes near and far."""
    if segments < 1:
        raise WireError(f"wire {name}: {segments} segments; at least one is needed")
    if wire.length == 0:
        return [f"* wire {name}: no length", f"rw_{name} {near} {far} 1e-6"]
    resistance = wire.resistance / segments
    half = wire.capacitance / (2 * segments)
    nodes = [near, *(f"{name}_w{index}" for index in range(1, segments)), far]
    lines = [f"* wire {name}: {wire.layer} {wire.length:g} um, {wire.resistance:.6g} ohm, "
             f"{wire.capacitance * 1e15:.6g} fF in {segments} segments"]
    for index in range(segments + 1):
        shunt = half if index in (0, segments) else 2 * half
        lines.append(f"cw_{name}_{index} {nodes[index]} 0 {shunt:.6e}")
        if index:
            lines.append(f"rw_{name}_{index} {nodes[index - 1]} {nodes[index]} {resistance:.6e}")
    return lines


def pi_lines(name, near, pi):
    """The reduced pi as the load of the node near, for the check against the segments."""
    if pi.resistance == 0:
        return [f"cpi_{name} {near} 0 {pi.near:.6e}"]
    return [f"cpi_{name}_near {near} 0 {pi.near:.6e}",
            f"rpi_{name} {near} {name}_pi {pi.resistance:.6e}",
            f"cpi_{name}_far {name}_pi 0 {pi.far:.6e}"]


def segment_count(delay_of, start=1, bound=SEGMENT_BOUND, most=MOST_SEGMENTS):
    """The least count, doubling from `start`, whose double moves delay_of by less than `bound`.
    Returns (count, {count: delay}) with every delay that was asked for."""
    if start < 1:
        raise WireError(f"segment count starts at {start}; at least one is needed")
    delays = {}
    count = start
    while True:
        for wanted in (count, 2 * count):
            if wanted not in delays:
                value = delay_of(wanted)
                if not (math.isfinite(value) and value > 0):
                    raise WireError(f"the delay with {wanted} segments is {value!r}, not a positive number")
                delays[wanted] = value
        if abs(delays[2 * count] - delays[count]) / delays[2 * count] < bound:
            return count, delays
        count *= 2
        if 2 * count > most:
            raise WireError(f"doubling to {most} segments still moves the delay by "
                            f"{100 * abs(delays[count] - delays[count // 2]) / delays[count]:.3g} %")


# SPEF

def spef_header(design):
    return ["*SPEF \"IEEE 1481-1998\"", f"*DESIGN \"{design}\"", "*DATE \"0\"", "*VENDOR \"isochron\"",
            "*PROGRAM \"isochron wires\"", "*VERSION \"1\"", "*DESIGN_FLOW \"PIN_CAP NONE\"", "*DIVIDER /",
            "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
            "*L_UNIT 1 HENRY", ""]


def spef_net(net, driver, load, wire, segments):
    """One *D_NET from the driver pin to the load pin (instance:pin), in n symmetric segments."""
    if segments < 1:
        raise WireError(f"net {net}: {segments} segments; at least one is needed")
    if wire.length == 0:
        raise WireError(f"net {net}: a wire of no length has no detailed net; leave the net out of the SPEF")
    nodes = [driver, *(f"{net}:{index}" for index in range(1, segments)), load]
    half = wire.capacitance / (2 * segments) * 1e15
    lines = [f"*D_NET {net} {wire.capacitance * 1e15:.6g}", "*CONN", f"*I {driver} O", f"*I {load} I", "*CAP"]
    for index, node in enumerate(nodes):
        lines.append(f"{index + 1} {node} {(half if index in (0, segments) else 2 * half):.6g}")
    lines.append("*RES")
    for index in range(1, segments + 1):
        lines.append(f"{index} {nodes[index - 1]} {nodes[index]} {wire.resistance / segments:.6g}")
    return lines + ["*END", ""]
