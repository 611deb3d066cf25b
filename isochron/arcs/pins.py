"""Pin capacitance of one cell by every definition, and the second bench on the written values."""

import numpy as np

from . import capacitance
from .capacitance import CapacitanceError

EDGES = ("rise", "fall")


def pin_fits(sweeps, found, definition, cell, pin, sides):
    """{edge: [capacitance per side state]} of one pin by one definition."""
    if not sides:
        raise CapacitanceError(f"{cell} {pin}: no side state sensitises the pin, so there is no state to measure it in")
    values = {}
    for direction in EDGES:
        capacitors, delays, slews = sweeps[(definition.condition, direction)]
        values[direction] = []
        for side in sides:
            run = found[(side, direction)]
            state = " ".join(f"{other}={level}" for other, level in side) or "no side pins"
            label = f"{cell} {pin} ({direction}) [{state}], {definition.label}"
            values[direction].append(capacitance.fit(capacitors, delays, slews, run["delay"], run["slew"],
                                                     definition.fit, label))
    return values


def _charges(arc_results):
    """{(pin, input edge): [charge over the whole edge / VDD]} from the arc sweeps."""
    charges = {}
    for result in arc_results:
        if result.charge is not None:
            charges.setdefault((result.task.pin, result.task.input_edge), []).append(
                abs(result.charge) / result.task.corner.vdd)
    return charges


def _estimate(name, pin, sweeps, definition, values, delays):
    """The bench error that each edge's written value would give, from the capacitor sweep alone."""
    estimate = {}
    for direction in EDGES:
        capacitors, sweep_delays, _ = sweeps[(definition.condition, direction)]
        written = float(np.mean(values[direction]))
        row = capacitance.bench_row(name, pin, direction, written,
                                    capacitance.capacitor_delay(capacitors, sweep_delays, written),
                                    delays[direction])
        estimate[direction] = {"ratio": row["ratio"], "error_pct": row["error_pct"]}
    return estimate


def pin_report(name, pin_mine, sweeps, sides, arc_results, definitions):
    """Per pin: every definition's values and the real pin's delays, and the charge over the whole edge."""
    found = {}
    for task, result in pin_mine:
        found.setdefault(task.pin, {})[task.condition] = result["found"]
    charges = _charges(arc_results)
    report = {}
    for pin, by_condition in found.items():
        by_definition = {}
        for definition in definitions:
            runs = by_condition[definition.condition]
            values = pin_fits(sweeps, runs, definition, name, pin, sides[pin])
            delays = {direction: [(side, runs[(side, direction)]["delay"]) for side in sides[pin]] for direction in EDGES}
            by_definition[definition.label] = {"values": values, "delays": delays,
                                               "bench_estimate": _estimate(name, pin, sweeps, definition, values,
                                                                           delays)}
        report[pin] = {"definitions": by_definition, "sides": sides[pin],
                       "charge": {direction: float(np.mean(charges[(pin, direction)])) if charges.get((pin, direction))
                                  else None for direction in EDGES}}
    return report


def pins_summary(pins, conditions, chosen, ends):
    """Per pin and edge: the written value and range, the chosen definition's side states and its spread over
    drivers and slews, and every definition's mean."""
    if not pins:
        return []
    rows = []
    for pin, values in pins.items():
        for direction in EDGES:
            states = values["definitions"][chosen.label]["values"][direction]
            bottom = values["definitions"][ends[0].label]["values"][direction]
            top = values["definitions"][ends[1].label]["values"][direction]
            spread = [float(np.mean(values["definitions"][capacitance.Definition(condition, chosen.fit).label]
                                    ["values"][direction])) for condition in conditions]
            rows.append({"pin": pin, "edge": direction, "written": float(np.mean(states)),
                         "range": [min(bottom), max(top)], "states": [min(states), max(states)],
                         "side_states": len(states),
                         "spread": [min(spread), max(spread)], "charge": values["charge"][direction],
                         "definitions": {label: {"value": float(np.mean(entry["values"][direction])),
                                                 "bench_estimate": entry["bench_estimate"][direction]}
                                         for label, entry in values["definitions"].items()}})
    return rows


def bench_jobs(written, corner, condition, edges, header):
    """One second-bench run a written input pin value and edge, with the (cell, pin, edge) of each."""
    keys = [(cell, pin, direction) for (cell, pin), edge_values in written.items() for direction in edge_values]
    jobs = [(corner, condition, direction, value, edges, header)
            for (cell, pin), edge_values in written.items() for direction, value in edge_values.items()]
    return keys, jobs


def second_bench(outcome, keys, jobs, results, chosen):
    """Adds the second bench's rows and runs to one written cell's outcome, and its first miss as the error."""
    for (cell, pin, direction), job, result in zip(keys, jobs, results):
        if cell != outcome.name:
            continue
        outcome.tally.add(result)
        if "error" in result:
            outcome.error = outcome.error or f"second bench: {result['error']}"
            continue
        real = outcome.pins[pin]["definitions"][chosen.label]["delays"][direction]
        outcome.bench.append(capacitance.bench_row(cell, pin, direction, job[3], result["delay"], real))
    missed = capacitance.bench_misses(outcome.bench)
    if missed and outcome.error is None:
        worst = capacitance.worst_row(missed)
        outcome.error = (f"second bench: {worst['pin']} {worst['edge']} written {worst['written'] * 1e15:.4g} fF gives "
                         f"{worst['capacitor_delay'] * 1e12:.2f} ps against {worst['pin_delay'] * 1e12:.2f} ps into "
                         f"the pin ({worst['error_pct']:+.2f} %)")
