"""Second simulations of the stimulus: the driver chain itself, and the one shape that signoff replays."""

from dataclasses import replace

import numpy as np

from ..arcs import cellrun, logic
from ..arcs.cellrun import ArcTask
from ..arcs.measure import last_crossing, output_edge
from ..kit import cell_logic, sequential_logic, subckt_ports
from ..spice.bench import Bench
from ..spice.decks import OPTIONS, node
from .driver import DRIVER, SHAPE_TOLERANCE, Edge, _ramp_command, driver_fields, find_edge
from .spline import Spline, fit_edge


def chain_delay(bench, kit, task, edge, load, stop):
    """Cell delay with the driver stage itself in front, through a unity-gain repeater."""
    vdd = task.corner.vdd
    sources = "\n".join(f"v{node(pin)} {node(pin)} 0 {dict(task.side)[pin] * vdd}" for pin in task.inputs if pin != task.pin)
    ports = " ".join("vdd" if p.upper() == "VDD" else "vss" if p.upper() == "VSS" else node(p) for p in task.ports)
    bench.use(f"chain_{task.corner.name}_{task.cell}_{task.pin}", "chain.sp", cell=task.cell, corner=task.corner.name,
              corner_lib=kit.corner_lib, mos=task.corner.mos, netlist=kit.netlist, temp=task.corner.temp,
              options=OPTIONS, vdd=vdd, driver=DRIVER, ck=f"{edge.ck:.6e}", pin=node(task.pin), sources=sources,
              ports=ports, output=node(task.output), load=f"{load:.6e}")
    found = bench.simulate([_ramp_command(edge.direction, vdd)], stop, max(0.2e-12, edge.slew / 25),
                           [node(task.pin), node(task.output)])
    rising = edge.direction == "rise"
    input_time = last_crossing(found["time"], found[node(task.pin)], task.header.input_fraction(task.input_edge) * vdd,
                               rising, "the repeated driver edge")
    output_rising = task.output_edge == "rise"
    return output_edge(found["time"], found[node(task.output)], vdd, output_rising, input_time, task.header)


def replay_delay(bench, kit, task, edge, load, stop):
    fields = cellrun.cell_deck_fields(kit, task.corner, task.cell, task.ports, task.inputs, task.outputs)
    bench.use(f"{task.corner.name}_{task.cell}", "cell.sp", **fields)
    found, _ = cellrun._point(bench, replace(task, unseen=[]), edge, load, stop, edge.slew)
    return found["delay"], found["slew"]


def as_shape(edge, direction, slew):
    """The edge's share-against-time shape, scaled so its 20-80 time is slew, played in the given direction."""
    times, shares = edge.shares()
    low, high = np.interp([0.2, 0.8], shares, times)
    factor = slew / (high - low)
    knots = np.asarray(edge.spline.knots) * factor
    return Edge(direction, slew, slew, edge.ck, Spline.fit(knots, edge.spline.values))


def mean_shape(first, second):
    """The mean of two edges' shares at each time, both scaled to the first edge's 20-80 time."""
    times, shares = [], []
    for edge in (first, as_shape(second, first.direction, first.slew)):
        found = edge.shares()
        times.append(found[0] * 1e12)
        shares.append(found[1])
    dense = np.linspace(0.0, max(found[-1] for found in times), 2001)
    mean = (np.interp(dense, times[0], shares[0]) + np.interp(dense, times[1], shares[1])) / 2
    low, high = np.interp([0.2, 0.8], mean, dense)
    return Edge(first.direction, first.target, (high - low) * 1e-12, first.ck, fit_edge(dense, mean, SHAPE_TOLERANCE))


SHAPES = ("falling", "rising", "mean")


def reference_shapes(kit, corner, target, folder):
    """{name: edge} of the shapes that signoff could replay, from the driver stage at `corner`."""
    bench = Bench(kit, folder, None, "reference shapes")
    bench.use(f"driver_{corner.name}", "driver.sp", **driver_fields(kit, corner))
    falling, _ = find_edge(bench, corner, "fall", target)
    rising, _ = find_edge(bench, corner, "rise", target)
    return {"falling": falling, "rising": rising, "mean": mean_shape(falling, rising)}


REPLAY_BOUND = 0.01
SHAPE_BOUND = 0.01


def shape_worst(rows, name):
    """The greatest |shape / replay - 1| of one candidate shape over the rows."""
    if not rows:
        raise ValueError("no stimulus row to judge a shape on")
    return max(abs(row["shapes"][name] / row["replay"] - 1) for row in rows)


def choose_shape(rows, names=SHAPES):
    """The candidate whose worst row is least; the first named wins a tie."""
    return min(names, key=lambda name: shape_worst(rows, name))


def stimulus_rows(kit, corner, cells, header, grid, folder, shapes, chosen):
    """Per pin, sense and input edge at one grid point: the chain, our replay and each candidate shape,
    with `single` the chosen one."""
    bench = Bench(kit, folder, None, "stimulus check")
    slew, load = grid.slews[7], grid.loads[5]
    rows = []
    for cell in cells:
        # A flop's runs start from its preamble, so the replay against the chain holds no flop.
        if sequential_logic(kit, cell) is not None:
            continue
        pins = cell_logic(kit, cell)
        inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
        outputs = [pin for pin, info in pins.items() if info["direction"] == "output"]
        for output in outputs:
            # The replay is a property of the input edge, so one side state a pin and sense is enough.
            arcs, seen = [], set()
            three_state = pins[output]["three_state"]
            condition = logic.Function.parse(three_state) if three_state else None
            for arc in logic.sensitised_arcs(inputs, output, logic.Function.parse(pins[output]["function"]), condition):
                if (arc.pin, arc.sense) not in seen:
                    seen.add((arc.pin, arc.sense))
                    arcs.append(arc)
            for arc in arcs:
                for direction in ("rise", "fall"):
                    bench.use(f"driver_{corner.name}", "driver.sp", **driver_fields(kit, corner))
                    edge, _ = find_edge(bench, corner, direction, slew)
                    task = ArcTask(corner, cell, subckt_ports(kit, cell), inputs, outputs, arc.pin, output, arc.side,
                                   arc.sense, direction, (), (), {}, [], (0, 0), header)
                    window = 4 * edge.duration + 4e-9
                    chain = chain_delay(bench, kit, task, edge, load, edge.duration + window)[0]
                    replay = replay_delay(bench, kit, task, edge, load, window)[0]
                    delays = {name: replay_delay(bench, kit, task, as_shape(shape, direction, edge.slew), load, window)[0]
                              for name, shape in shapes.items()}
                    rows.append({"cell": cell, "pin": arc.pin, "when": arc.when, "edge": direction,
                                 "slew": slew, "load": load, "chain": chain, "replay": replay, "shapes": delays,
                                 "single": delays[chosen]})
    return rows


def stimulus_misses(rows):
    """Rows whose replay strays from the chain, or whose single shape strays from the replay, by more than 1 %."""
    return [row for row in rows if abs(row["replay"] / row["chain"] - 1) > REPLAY_BOUND
            or abs(row["single"] / row["replay"] - 1) > SHAPE_BOUND]


def unlisted_misses(rows, listed):
    """A corner with a miss must stand in the pending list as isochron:stimulus:CORNER, and a listed
    corner that was checked must still miss."""
    missed = {row["corner"] for row in stimulus_misses(rows)}
    checked = {row["corner"] for row in rows}
    problems = [f"isochron:stimulus:{corner} misses the 1 % bound and does not stand in the pending list"
                for corner in sorted(missed) if f"isochron:stimulus:{corner}" not in listed]
    problems += [f"isochron:stimulus:{corner} stands in the pending list, but every row of it is within 1 %"
                 for corner in sorted(checked - missed) if f"isochron:stimulus:{corner}" in listed]
    return problems
