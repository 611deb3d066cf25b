"""Each ring stage run alone from the operating point, against the same stage in the settled ring."""

import time

import numpy as np

from ..arcs.measure import crossings
from ..paths.netlist import other_edge
from ..spice.session import SpiceError
from ..wires.check import SEGMENTS
from ..wires.detail import segment_lines
from .ring import stage_instance

# The ring's waveform at a stage's driving node is replayed from this share of a period before its
# crossing to this share after it. A period holds twice as many stage delays as the ring has stages,
# so the input is still settled at the rail when the copy starts.
LEAD = 1 / 6
TAIL = 1 / 6
POINTS = 150
STEPS_PER_STAGE = 20


class HistoryError(RuntimeError):
    pass


def settled_crossing(times, volts, level, rising, period, what):
    """The last crossing of the settled ring that leaves room for the replay after it."""
    found = crossings(times, volts, level, rising)
    found = found[(found >= times[-1] - 2.5 * period) & (found + TAIL * period <= times[-1])
                  & (found - LEAD * period >= times[0])]
    if not len(found):
        raise HistoryError(f"{what} has no settled {'rising' if rising else 'falling'} crossing to replay")
    return float(found[-1])


def replay(times, volts, start, stop, points=POINTS):
    """(times from zero, volts) of the waveform between start and stop, for a pwl source."""
    grid = np.linspace(start, stop, points)
    return grid - start, np.interp(grid, times, volts)


def _vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise HistoryError(f"the ring run lacks {name}") from None


def copies(kit, path, vectors, period, vdd, threshold):
    """Deck lines, saves and the ring's own delays of one copy per stage and output edge. Each copy
    replays the ring's waveform at the node that drives the stage, through that wire, into the stage,
    its own wire and the next stage. The next stage drives its own wire, whose far end is left open,
    so the stage after it is left out."""
    count = len(path.stages)
    wires = dict(path.wires)
    times = _vector(vectors, "time")
    lines, saves, rows = [], [], []
    for index, stage in enumerate(path.stages, 1):
        before = count if index == 1 else index - 1
        after = 1 if index == count else index + 1
        for edge in ("rise", "fall"):
            label = f"h{index}{edge[0]}"
            rising_input = other_edge(edge) == "rise"
            driving = _vector(vectors, f"v(n{before})")
            moment = settled_crossing(times, driving, threshold * vdd, rising_input, period,
                                      f"stage {index} input in the ring")
            output = crossings(times, _vector(vectors, f"v(n{index})"), threshold * vdd, edge == "rise")
            output = output[output > moment]
            if not len(output):
                raise HistoryError(f"stage {index} has no {edge} edge after its input in the ring")
            start = moment - LEAD * period
            shifted, volts = replay(times, driving, start, moment + TAIL * period)
            points = " ".join(f"{time:.6e} {volt:.6e}" for time, volt in zip(shifted, volts))
            lines.append(f"v{label} {label}_in 0 pwl({points})")
            lines += segment_lines(f"{label}_before", f"{label}_in", f"{label}_a", wires[before], SEGMENTS)
            lines.append(stage_instance(kit, stage, f"{label}_a", f"{label}_y", label))
            lines += segment_lines(f"{label}_own", f"{label}_y", f"{label}_b", wires[index], SEGMENTS)
            following = path.stages[after - 1]
            lines.append(stage_instance(kit, following, f"{label}_b", f"{label}_z", f"{label}_next"))
            lines += segment_lines(f"{label}_next", f"{label}_z", f"{label}_zf", wires[after], SEGMENTS)
            saves += [f"v({label}_in)", f"v({label}_y)"]
            rows.append({"stage": index, "edge": edge, "label": label, "ring": float(output[0]) - moment})
    return lines, saves, rows


def history_run(bench, kit, corner, header, path, spice, options):
    """{"rows": each stage and output edge with its delay in the ring and from the operating point,
    "figure": the ring's summed delays over the summed delays from the operating point, less one}."""
    clock = time.perf_counter()
    threshold = header.output_fraction("rise")
    lines, saves, rows = copies(kit, path, spice.vectors, spice.period, corner.vdd, threshold)
    fields = dict(corner=corner.name, corner_lib=kit.corner_lib, mos=corner.mos, netlist=kit.netlist,
                  temp=corner.temp, vdd=corner.vdd, options=options, instances="\n".join(lines),
                  saves=" ".join(saves))
    try:
        bench.use(f"history_{corner.name}", "history.sp", **fields)
        stop = (LEAD + TAIL) * spice.period
        vectors = bench.simulate([], stop, spice.period / (2 * len(path.stages) * STEPS_PER_STAGE), saves)
    except SpiceError as error:
        raise HistoryError(f"stages from the operating point at {corner.name}: ngspice run failed: {error}") from None
    for row in rows:
        label, edge = row.pop("label"), row["edge"]
        level = threshold * corner.vdd
        inputs = crossings(vectors["time"], _vector(vectors, f"v({label}_in)"), level, edge == "fall")
        outputs = crossings(vectors["time"], _vector(vectors, f"v({label}_y)"), level, edge == "rise")
        if len(inputs) != 1:
            raise HistoryError(f"stage {row['stage']} from the operating point: its input crosses {len(inputs)} times, "
                               "not once")
        later = outputs[outputs > inputs[0]]
        if not len(later):
            raise HistoryError(f"stage {row['stage']} from the operating point: no {edge} output edge")
        row["operating_point"] = float(later[0] - inputs[0])
        row["error"] = row["ring"] / row["operating_point"] - 1
    return {"rows": rows, "figure": history_figure(rows), "seconds": time.perf_counter() - clock}


def worst_history(rows):
    """The stage whose delay in the ring differs most from its delay from the operating point."""
    if not rows:
        raise HistoryError("no stage delays to compare")
    return max(rows, key=lambda row: abs(row["error"]))


def history_figure(rows):
    """The ring's delays summed over the delays from the operating point summed, less one."""
    if not rows:
        raise HistoryError("no stage delays to compare")
    ring = sum(row["ring"] for row in rows)
    alone = sum(row["operating_point"] for row in rows)
    if not alone > 0:
        raise HistoryError(f"the stages from the operating point sum to {alone!r} s")
    return ring / alone - 1
