"""The runs of one cell at one corner: arc tasks, pin tasks and the three-state output and disable tasks."""

from dataclasses import dataclass, replace

from .. import kit as kit_module
from ..spice import pull
from . import logic, sequential, tables, threestate
from .cellrun import ArcTask
from .grids import kind_grid
from .logic import DISABLE


class NotBuilt(RuntimeError):
    pass


def cell_pins(kit, name):
    """(pins, ports, inputs, outputs) of one kit cell."""
    pins = kit_module.cell_logic(kit, name)
    ports = kit_module.subckt_ports(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    outputs = [pin for pin, info in pins.items() if info["direction"] == "output"]
    return pins, ports, inputs, outputs


def flop_roles(kit, name):
    """The pin roles of a flop from its kit state group, or None for a cell without one."""
    found = kit_module.sequential_logic(kit, name)
    if found is None:
        return None
    try:
        return sequential.roles(name, found.state)
    except sequential.SequentialError as error:
        raise NotBuilt(str(error)) from None


def output_arcs(inputs, output, info, roles=None):
    """Data arcs of one output, then its enable and disable arcs if it is three-state. A flop's
    output has its clock-to-output arcs and its clear arc."""
    if roles is not None:
        return sequential.flop_arcs(roles, inputs, output, info["function"])
    condition = logic.Function.parse(info["three_state"]) if info["three_state"] else None
    return logic.output_arcs(inputs, output, logic.Function.parse(info["function"]), condition)


def refuse_unbuilt(kit, name):
    """Cells whose arc kinds are not built yet are refused before any run. This release builds
    combinational and three-state cells and flip-flops."""
    pins = kit_module.cell_logic(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    roles = flop_roles(kit, name)
    if roles is not None:
        for output, info in pins.items():
            if info["direction"] == "output":
                try:
                    output_arcs(inputs, output, info, roles)
                except sequential.SequentialError as error:
                    raise NotBuilt(f"{name}: {error}") from None
        return
    for output, info in pins.items():
        if info["direction"] != "output":
            continue
        if not info["function"]:
            raise NotBuilt(f"{name}: output {output} has no function; this release characterises combinational "
                           "and three-state cells only")
        try:
            state = logic.Function.parse(info["function"]).pins - set(inputs)
        except logic.FunctionError as error:
            raise NotBuilt(f"{name}: {error}") from None
        if state:
            raise NotBuilt(f"{name} is sequential: output {output} follows its internal state "
                           f"{', '.join(sorted(state))}, and this release characterises combinational and "
                           "three-state cells only")
        try:
            output_arcs(inputs, output, info)
        except logic.FunctionError as error:
            raise NotBuilt(f"{name}: {error}") from None


def flop_sides(roles, inputs):
    """{input pin: [side states]} of a flop: the data pin with the clock at either level, the clock
    with either data level, and the clear with either stored value."""
    def side(pin, levels):
        return tuple((other, levels[other]) for other in inputs if other != pin)

    idle = roles.idle()
    return {roles.data: [side(roles.data, {roles.clock: level, **idle}) for level in (0, 1)],
            roles.clock: [side(roles.clock, {roles.data: level, **idle}) for level in (0, 1)],
            roles.clear: [side(roles.clear, {roles.clock: 0, roles.data: level}) for level in (0, 1)]}


def pin_sides(kit, name):
    """{input pin: [side states]} over every output that the pin sensitises or enables."""
    pins = kit_module.cell_logic(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    roles = flop_roles(kit, name)
    if roles is not None:
        return flop_sides(roles, inputs)
    sides = {pin: [] for pin in inputs}
    for output, info in pins.items():
        if info["direction"] != "output":
            continue
        for arc in output_arcs(inputs, output, info):
            if arc.side not in sides[arc.pin]:
                sides[arc.pin].append(arc.side)
    return sides


def enabled_devices(kit, name):
    """{(output, pin, level): Device} for every disable arc of the cell."""
    pins, ports, inputs, _ = cell_pins(kit, name)
    found = {}
    for output, info in pins.items():
        if info["direction"] != "output" or not info["three_state"]:
            continue
        for arc in output_arcs(inputs, output, info):
            if arc.kind == DISABLE and (output, arc.pin, arc.level) not in found:
                found[(output, arc.pin, arc.level)] = threestate.enabled_device(kit, name, ports, output, arc.pin,
                                                                                arc.level)
    return found


def arc_tasks(kit, corner, name, header, grid, edges, unseen):
    """Every arc, side state and input edge of one cell, with its fill check points."""
    pins, ports, inputs, outputs = cell_pins(kit, name)
    jobs = []
    # Every side state and edge of a pin shares its unseen points, so a default group is checked
    # against the greatest of its states at each point.
    points = {pin: list(zip(unseen, tables.unseen_loads(grid, f"{corner.name} {name} {pin}"))) for pin in inputs}
    three_state = tuple(output for output in outputs if pins[output]["three_state"])
    devices = enabled_devices(kit, name)
    currents = tuple(dict.fromkeys(device.current for device in devices.values()))
    roles = flop_roles(kit, name)
    preamble = sequential.read_preamble() if roles is not None else None
    for output in outputs:
        for arc in output_arcs(inputs, output, pins[output], roles):
            own = kind_grid(name, arc.kind, grid)
            for input_edge in arc.input_edges:
                task = ArcTask(corner, name, ports, inputs, outputs, arc.pin, output, arc.side, arc.sense,
                               input_edge, own.slews, own.loads, edges[input_edge], points[arc.pin],
                               (own.middle[0], 0), header, arc.kind, arc.level, three_state, currents=currents,
                               roles=roles, preamble=preamble)
                # A refined grid runs in full, because its fill check would need an unseen slew in its
                # own last interval.
                if own != grid:
                    jobs.append(task)
                    continue
                if arc.kind != DISABLE:
                    jobs.append(replace(task, fill_points=tuple(tables.fill_check_points(grid, unseen, task.label))))
                    continue
                # A disable runs again with the pull doubled, which must move no point by more than 1 %.
                device = devices[(output, arc.pin, arc.level)].current
                for ohms, checked in ((pull.DISABLE_PULL, task.unseen), (2 * pull.DISABLE_PULL, [])):
                    found = replace(task, device=device, pull=ohms, unseen=checked)
                    jobs.append(replace(found, fill_points=tuple(tables.fill_check_points(grid, unseen, found.label))))
    return jobs


@dataclass
class PinTask:
    corner: object
    cell: str
    ports: list
    inputs: list
    outputs: list
    pin: str
    sides: list
    condition: object
    edges: dict
    header: object
    roles: object = None
    preamble: object = None


def pin_tasks(kit, corner, name, sides, conditions, edges, header):
    """One task an input pin and driver condition of one cell."""
    _, ports, inputs, outputs = cell_pins(kit, name)
    roles = flop_roles(kit, name)
    preamble = sequential.read_preamble() if roles is not None else None
    return [PinTask(corner, name, ports, inputs, outputs, pin, sides[pin], condition, edges, header, roles, preamble)
            for pin in inputs for condition in conditions]


@dataclass
class OutputTask:
    corner: object
    cell: str
    ports: list
    inputs: list
    output: str
    states: list
    condition: object
    edges: dict


def output_tasks(kit, corner, name, conditions, edges):
    """One task a three-state output and driver condition, over every state that turns its driver off."""
    pins, ports, inputs, _ = cell_pins(kit, name)
    found = []
    for output, info in pins.items():
        if info["direction"] != "output" or not info["three_state"]:
            continue
        states = logic.disabled_states(inputs, logic.Function.parse(info["three_state"]))
        found += [OutputTask(corner, name, ports, inputs, output, states, condition, edges) for condition in conditions]
    return found


@dataclass
class DisableTask:
    corner: object
    cell: str
    ports: list
    inputs: list
    pin: str
    output: str
    side: tuple
    level: int
    input_edge: str
    slews: tuple
    edges: dict
    header: object


def disable_tasks(kit, corner, name, header, grid, edges):
    pins, ports, inputs, _ = cell_pins(kit, name)
    found = []
    for output, info in pins.items():
        if info["direction"] != "output" or not info["three_state"]:
            continue
        for arc in output_arcs(inputs, output, info):
            if arc.kind == DISABLE:
                found.append(DisableTask(corner, name, ports, inputs, arc.pin, output, arc.side, arc.level,
                                         arc.input_edges[0], grid.slews, edges, header))
    return found
