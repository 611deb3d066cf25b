"""A cell's timing groups and pins as the Liberty writer takes them."""

import itertools
from dataclasses import replace

import numpy as np

from .. import kit as kit_module
from ..liberty import writer
from ..spice import pull
from . import groups, logic, tables
from .logic import COMBINATIONAL, DISABLE, SEQUENTIAL


def pin_states(results, output):
    """{(pin, kind, pull): [State]} of one output from the arc sweeps, each state with its output edges.

    A disable state's transition table holds the enabled device current's fall time, because the
    output floats after it and OpenSTA warns on a disable group without transition tables.
    """
    found = {}
    for result in results:
        task = result.task
        if task.output != output:
            continue
        states = found.setdefault((task.pin, task.kind, task.pull), {})
        state = states.setdefault(task.side, groups.State(task.side, task.sense, {}, {}))
        edge = task.output_edge
        state.tables[groups.delay_table(edge)] = result.delay
        state.tables[groups.transition_table(edge)] = result.slew
        state.unseen[edge] = list(result.unseen)
    return {key: list(states.values()) for key, states in found.items()}


def group_label(cell, pin, output, kind, written):
    part = {"single": "", "when": f"/when {written.when}", "default": "/default",
            "three_state": f"/{kind}", "sequential": f"/{kind}" + (f"/when {written.when}" if written.when else ""),
            "sequential_default": f"/{kind}/default"}[written.kind]
    return f"{cell}/{pin}->{output}{part}"


def cell_groups(results, merged, name):
    """[(pin, output, kind, Written, {(side, edge): ArcResult})] of one cell, in the order that they are
    written. The doubled pull only checks the disable tables (pull_checks), so it writes no group."""
    found = []
    mine = [result for result in results if result.task.cell == name]
    for output in (mine[0].task.outputs if mine else ()):
        of_output = [result for result in mine if result.task.output == output]
        for (pin, kind, ohms), states in pin_states(of_output, output).items():
            if kind == DISABLE and ohms != pull.DISABLE_PULL:
                continue
            if kind == COMBINATIONAL:
                written = groups.timing_groups(states, (merged or {}).get((name, output, pin, kind, ohms)))
            elif kind in SEQUENTIAL:
                written = groups.flop_groups(states, kind)
            else:
                written = [groups.three_state_group(states, kind)]
            runs = {(result.task.side, result.task.output_edge): result for result in of_output
                    if result.task.pin == pin and result.task.kind == kind and result.task.pull == ohms}
            found += [(pin, output, kind, group, runs) for group in written]
    return found


def set_capacitance(entry, values, ends=None):
    """The written value is the mean over side states. The range runs from the least bottom value to the
    greatest top value over the side states, where ends gives {"bottom": values, "top": values} by the
    two definitions of its ends, and else spans the side states of the values themselves."""
    bottom, top = (ends["bottom"], ends["top"]) if ends else (values, values)
    entry.rise_capacitance = float(np.mean(values["rise"]))
    entry.fall_capacitance = float(np.mean(values["fall"]))
    entry.rise_range = (min(bottom["rise"]), max(top["rise"]))
    entry.fall_range = (min(bottom["fall"]), max(top["fall"]))


def with_definition(model, values):
    """A copy of a cell model whose input pins carry other capacitance values."""
    pins = []
    for entry in model.pins:
        entry = replace(entry)
        if entry.name in values:
            set_capacitance(entry, values[entry.name])
        pins.append(entry)
    return replace(model, pins=pins)


def model_pins(pins, grid, timings, pin_values, output_values, range_values=None):
    """Every pin of one cell with its capacitance, design rules and timing groups."""
    found = []
    for pin, info in pins.items():
        entry = writer.Pin(pin, info["direction"], info["function"], info["three_state"])
        if info["direction"] == "input":
            set_capacitance(entry, pin_values[pin], (range_values or {}).get(pin))
            entry.max_transition = grid.slews[-1]
        else:
            # For a three-state output this is the last index value less the declared capacitance.
            entry.max_capacitance = grid.loads[-1]
            entry.timings = timings[pin]
            if info["three_state"]:
                # One point a range, equal to what the index adds, because STA adds the range's
                # greatest or least value to the net and the index holds only one.
                values = output_values[pin]
                set_capacitance(entry, {"rise": [values["rise"]], "fall": [values["fall"]]})
                entry.index_offset = {"rise": values["rise"], "fall": values["fall"]}
        found.append(entry)
    return found


class SequentialModelError(ValueError):
    pass


def check_flop_when(written, where):
    """A flop group's when allows exactly the side states that the group holds."""
    try:
        condition = logic.Function.parse(written.when)
    except logic.FunctionError as error:
        raise SequentialModelError(f"{where}: when '{written.when}': {error}") from None
    pins = [pin for pin, _ in written.states[0].side]
    unknown = condition.pins - set(pins)
    if unknown:
        raise SequentialModelError(f"{where}: when '{written.when}' names {', '.join(sorted(unknown))}, which are "
                                   "not side pins of the group")
    allowed = {tuple(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))
               if condition(dict(zip(pins, levels)))}
    held = {state.side for state in written.states}
    if allowed != held:
        def text(sides):
            return "; ".join(" ".join(f"{pin}={level}" for pin, level in side) for side in sorted(sides)) or "none"
        raise SequentialModelError(f"{where}: when '{written.when}' allows [{text(allowed)}], where the group "
                                   f"holds [{text(held)}]")


def constraint_missed(tables, kind):
    """The worst unseen row of a constraint group's tables past its bound, or None."""
    rows = [row for (found, _), table in tables.items() if found == kind for row in table.unseen]
    missed = [row for row in rows if row["ratio"] > 1]
    return max(missed, key=lambda row: row["ratio"]) if missed else None


def flop_parts(kit, name, found_pins, constraints, leave_out=None, omitted=()):
    """A flop's clock and nextstate_type attributes and its constraint groups, in the kit's order, on
    its input pins. A constraint group whose unseen point missed, here or at another corner, is left
    out on its own. `omitted` names the (pin, related pin, timing type) of delay groups left out.
    Returns the kit's state group and the summary rows of the constraint groups."""
    found = kit_module.sequential_logic(kit, name)
    by_name = {entry.name: entry for entry in found_pins}
    ours = sorted({(entry.name, timing.related_pin, timing.timing_type, timing.sense)
                   for entry in found_pins for timing in entry.timings})
    kit_delays = sorted((timing.pin, timing.related_pin, timing.timing_type, timing.timing_sense)
                        for timing in found.timings if timing.timing_type in SEQUENTIAL
                        and (timing.pin, timing.related_pin, timing.timing_type) not in omitted)
    if ours != kit_delays:
        raise SequentialModelError(f"{name}: the delay groups {ours} differ from the kit's {kit_delays}")
    for entry in found_pins:
        entry.clock = entry.name in found.clocks
        entry.nextstate_type = found.nextstate_type(entry.name)
    rows = []
    for timing in found.timings:
        table = [found_table for (kind, _), found_table in constraints.items() if kind == timing.timing_type]
        if not table:
            continue
        if timing.timing_sense is not None:
            raise SequentialModelError(f"{name}: the kit's {timing.timing_type} group on {timing.pin} has a sense")
        elsewhere = (leave_out or {}).get((name, timing.related_pin, timing.pin, timing.timing_type))
        worst = constraint_missed(constraints, timing.timing_type)
        left_out = worst is not None or bool(elsewhere)
        rows.append({"pin": timing.related_pin, "output": timing.pin, "kind": timing.timing_type, "sense": None,
                     "when": None, "states": [], "class": "constraint", "timing_type": timing.timing_type,
                     "written": not left_out, "left_out_by": elsewhere if left_out else None,
                     "missed": worst})
        if left_out:
            continue
        tables_of = {f"{entry.edge}_constraint": entry for entry in table}
        first = next(iter(tables_of.values()))
        if any((entry.pin_slews, entry.related_slews) != (first.pin_slews, first.related_slews) for entry in table):
            raise SequentialModelError(f"{name}: the {timing.timing_type} tables of {timing.pin} stand on different "
                                       "indices, and one timing group holds one index")
        by_name[timing.pin].timings.append(writer.Timing(
            timing.related_pin, None, None, {name: entry.values for name, entry in tables_of.items()},
            timing.timing_type, first.pin_slews, None, first.related_slews))
    return found.state, rows


def cell_model(kit, name, results, grid, pin_values, merged=None, output_values=None, curvature=None,
               leave_out=None, range_values=None, constraints=None):
    """Timing groups, pin capacitance and the unseen-point check of every written table of one cell.
    range_values gives each input pin's {"bottom": values, "top": values}, the ends of its range.
    constraints gives a flop's {(timing_type, edge): ConstraintTable}."""
    pins = kit_module.cell_logic(kit, name)
    inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
    outputs = [pin for pin, info in pins.items() if info["direction"] == "output"]
    checks, written_groups = [], []
    timings = {output: [] for output in outputs}
    functions = {output: logic.Function.parse(pins[output]["function"]) for output in outputs}
    for pin, output, kind, written, runs in cell_groups(results, merged, name):
        task = next(iter(runs.values())).task
        own = tables.Grid(tuple(task.slews), tuple(task.loads))
        where = f"{name} {pin}->{output}"
        # A flop's when names levels of its side pins at which the stored value holds, which the
        # output's function of the state does not show, so it is checked against the states instead.
        if written.when and written.kind in groups.FLOP_KINDS:
            check_flop_when(written, where)
        elif written.when:
            groups.check_when(functions[output], inputs, pin, written.when, written.sense, where)
        label = group_label(name, pin, output, kind, written)
        rows = groups.unseen_checks(label, own, written, where)
        rows += [row for row in (curvature or {}).get(label, [])]
        # The when groups cover every sensitising state, so a default group that misses is left out
        # on its own and the cell is still written. One that missed at another corner is left out
        # here too, so every corner's library holds the same groups.
        # A flop's group is named in the pending list by its timing type, and is left out where
        # signoff's runs find it short of ngspice.
        flop = written.kind in groups.FLOP_KINDS
        named = written.timing_type if flop else written.kind
        elsewhere = (leave_out or {}).get((name, pin, output, named))
        bounding = written.kind in ("default", "sequential_default")
        left_out = (bounding and any(row["ratio"] > 1 for row in rows)) or (bounding or flop) and bool(elsewhere)
        for row in rows:
            row["left_out"] = left_out
        checks += rows
        if not left_out:
            refined = own != grid
            timings[output].append(writer.Timing(pin, written.sense, written.when, written.tables,
                                                 written.timing_type, own.slews if refined else None,
                                                 own.loads if refined else None))
        written_groups.append({"pin": pin, "output": output, "kind": written.kind, "sense": written.sense,
                               "when": written.when, "states": [state.label for state in written.states],
                               "class": written.arc_class, "timing_type": written.timing_type,
                               "written": not left_out, "left_out_by": elsewhere if left_out else None})
    found_pins = model_pins(pins, grid, timings, pin_values, output_values, range_values)
    state = None
    if constraints is not None:
        # A delay is omitted where none of its groups is written.
        kept = {(group["output"], group["pin"], group["timing_type"]) for group in written_groups
                if group["kind"] in groups.FLOP_KINDS and group["written"]}
        omitted = sorted({(group["output"], group["pin"], group["timing_type"]) for group in written_groups
                          if group["kind"] in groups.FLOP_KINDS} - kept)
        state, rows = flop_parts(kit, name, found_pins, constraints, leave_out, omitted)
        written_groups += rows
    model = writer.CellModel(name, kit_module.cell_area(kit, name), found_pins, grid.slews, grid.loads, state)
    return model, checks, written_groups
