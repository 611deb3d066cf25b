"""Each cell's outcome at one corner: its model and checks, or the first error that leaves it out."""

from dataclasses import dataclass, field

import numpy as np

from ..spice import pull
from ..spice.tally import Tally
from . import groups, threestate
from .capacitance import CapacitanceError
from .logic import DISABLE
from .model import SequentialModelError, cell_model
from .pins import pin_report
from .threestate import ThreeStateError

EDGES = ("rise", "fall")


@dataclass
class CellOutcome:
    name: str
    model: object = None
    error: str = None
    checks: list = field(default_factory=list)
    tally: Tally = field(default_factory=Tally)
    pins: dict = None
    bench: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)
    disable_check: list = field(default_factory=list)
    pull_check: list = field(default_factory=list)
    fill: list = field(default_factory=list)
    fixed: list = field(default_factory=list)
    table_points: int = 0
    full_points: int = 0
    # A flop's setup and hold tables with their unseen points, and what each round of searches ran
    constraints: list = None
    constraint_rounds: list = None
    constraint_tally: Tally = None


@dataclass
class SideRuns:
    """The pin, three-state output and disable tasks of a corner with their results, in one order."""
    pin_tasks: list
    pin_results: list
    output_tasks: list
    output_results: list
    disable_tasks: list
    disable_results: list

    def of_cell(self, name):
        pins = [(task, result) for task, result in zip(self.pin_tasks, self.pin_results) if task.cell == name]
        others = [result for task, result in [*zip(self.output_tasks, self.output_results),
                                              *zip(self.disable_tasks, self.disable_results)] if task.cell == name]
        return pins, others


def pull_checks(name, results):
    """Disable tables with the doubled pull against those of the stated pull, one row a table."""
    main, doubled = {}, {}
    for result in results:
        task = result.task
        if task.kind != DISABLE:
            continue
        target = main if task.pull == pull.DISABLE_PULL else doubled
        target[(task.output, task.pin, task.side)] = result
    if set(main) != set(doubled):
        raise ThreeStateError(f"{name}: the disable arcs were not all run with both pulls")
    rows = []
    for key, first in main.items():
        task = first.task
        for table, quantity in ((groups.delay_table(task.output_edge), "delay"),
                                (groups.transition_table(task.output_edge), "slew")):
            ratio, row, column, value, other = threestate.pull_change(getattr(first, quantity),
                                                                      getattr(doubled[key], quantity))
            rows.append({"table": f"{name}/{task.pin}->{task.output}/{DISABLE}/{table}",
                         "state": " ".join(f"{pin}={level}" for pin, level in task.side), "ratio": ratio,
                         "slew": task.slews[row], "load": task.loads[column], "value": value, "doubled": other,
                         "change_pct": 100 * (other - value) / value if value else None,
                         "pull": pull.DISABLE_PULL, "doubled_pull": doubled[key].task.pull})
    return rows


def output_report(name, tasks, results, chosen):
    """{output: written rise and fall, and every value by condition and state} of one cell's three-state outputs."""
    report = {}
    for task, result in zip(tasks, results):
        if task.cell != name:
            continue
        entry = report.setdefault(task.output, {"values": []})
        for (state, direction), value in result["found"].items():
            entry["values"].append({"condition": task.condition.label, "state": " ".join(f"{pin}={level}"
                                                                                        for pin, level in state),
                                    "edge": direction, "value": value, "chosen": task.condition == chosen})
    for output, entry in report.items():
        for direction in EDGES:
            every = [row["value"] for row in entry["values"] if row["edge"] == direction]
            mine = [row["value"] for row in entry["values"] if row["edge"] == direction and row["chosen"]]
            if not mine:
                raise ThreeStateError(f"{name} {output}: no {direction} capacitance behind {chosen.label}")
            entry[direction] = float(np.mean(mine))
            entry[f"{direction}_spread"] = [min(every), max(every)]
    return report


def disable_rows(name, tasks, results, model):
    """The written disable tables at the largest load against the second bench, every slew and edge."""
    rows = []
    for task, result in zip(tasks, results):
        if task.cell != name:
            continue
        edge = "fall" if task.level else "rise"
        pin_model = next(pin for pin in model.pins if pin.name == task.output)
        timing = next((timing for timing in pin_model.timings
                       if timing.timing_type == DISABLE and timing.related_pin == task.pin), None)
        if timing is None or groups.delay_table(edge) not in timing.tables:
            raise ThreeStateError(f"{name} {task.pin}->{task.output}: no written {DISABLE} {edge} table to check")
        column = [row[-1] for row in timing.tables[groups.delay_table(edge)]]
        found = threestate.check_rows(name, task.pin, task.output, edge, list(task.slews), model.loads[-1], column,
                                      result["delays"])
        for row in found:
            row.update(device=result["device"], gate_level=result["gate_level"], on_level=result["on_level"])
        rows += found
    return rows


def first_miss(outcome):
    """The message of the worst miss among the unseen points, the doubled pull and the disable check."""
    missed = [check for check in outcome.checks if check["ratio"] > 1 and not check["left_out"]]
    if missed:
        worst = max(missed, key=lambda check: check["ratio"])
        return (f"unseen-point check: {worst['table']} is {worst['error_pct']:+.2f} % off ngspice "
                f"at slew {worst['slew'] * 1e9:.4g} ns, load {worst['load'] * 1e12:.4g} pF")
    moved = [row for row in outcome.pull_check if row["ratio"] > 1]
    if moved:
        worst = max(moved, key=lambda row: row["ratio"])
        return (f"pull check: {worst['table']} [{worst['state']}] moves from {worst['value'] * 1e12:.4g} ps to "
                f"{worst['doubled'] * 1e12:.4g} ps when the pull doubles to {worst['doubled_pull']:g} ohm, "
                f"at slew {worst['slew'] * 1e9:.4g} ns, load {worst['load'] * 1e12:.4g} pF (bound 1 % or 0.5 ps)")
    off = [row for row in outcome.disable_check if row["ratio"] > 1]
    if off:
        worst = max(off, key=lambda row: row["ratio"])
        return (f"disable check: {worst['cell']} {worst['pin']}->{worst['output']} {worst['edge']} table "
                f"{worst['table'] * 1e12:.4g} ps against {worst['check'] * 1e12:.4g} ps from the DC sweep and gate "
                f"transient at slew {worst['slew'] * 1e9:.4g} ns, load {worst['load'] * 1e12:.4g} pF")
    return None


def _tallied(name, corner, results, pins, others, curved):
    """A new outcome with the runs of every job of the cell and what its table sweep ran."""
    outcome = CellOutcome(name, fill=[result.fill | {"corner": corner.name} for result in results if result.fill],
                          table_points=sum(result.points for result in results),
                          full_points=sum(result.full_points for result in results))
    for result in [*results, *(result for _, result in pins), *others]:
        outcome.tally.add(result)
    if curved is not None:
        outcome.tally.add(curved.tally)
    return outcome


def constraint_summary(tables):
    return [{"timing_type": table.kind, "edge": table.edge, "pin_slews": list(table.pin_slews),
             "related_slews": list(table.related_slews), "values": table.values, "unseen": table.unseen}
            for table in tables.values()]


def cell_outcome(kit, corner, name, results, side_runs, capacitance_runs, grid, merged, curved, leave_out, chosen,
                 ends=None, constraints=None):
    """One cell's model and checks from every run of the corner, or the first error that leaves it out.
    `capacitance_runs` is (sweeps, sweep error, {pin: side states}, definitions). `ends` is the
    (bottom, top) definitions of the capacitance ranges, or None for ranges over the side states of
    the chosen values."""
    sweeps, sweep_error, sides, definitions = capacitance_runs
    mine = [result for result in results if result.task.cell == name]
    pins, others = side_runs.of_cell(name)
    outcome = _tallied(name, corner, mine, pins, others, curved)
    errors = [result.error for result in mine if result.error]
    if curved is not None and curved.error:
        errors.append(curved.error)
    errors += [result["error"] for _, result in pins if "error" in result]
    errors += [result["error"] for result in others if "error" in result]
    if sweep_error:
        errors.append(f"capacitor sweep: {sweep_error}")
    written_constraints = None
    if constraints is not None:
        outcome.constraint_tally = Tally()
        for result in constraints.results:
            outcome.tally.add(result)
            outcome.constraint_tally.add(result)
        if constraints.error:
            errors.append(f"constraint search: {constraints.error}")
        else:
            written_constraints = constraints.tables
            outcome.constraints = constraint_summary(written_constraints)
            outcome.constraint_rounds = constraints.rounds
    if not errors:
        try:
            outcome.pins = pin_report(name, pins, sweeps, sides, mine, definitions)
            outcome.outputs = output_report(name, side_runs.output_tasks, side_runs.output_results, chosen.condition)
            outcome.pull_check = pull_checks(name, mine)
        except (CapacitanceError, ThreeStateError) as error:
            errors.append(str(error))
    if errors:
        outcome.error = errors[0]
        return outcome
    chosen_values = {pin: values["definitions"][chosen.label]["values"] for pin, values in outcome.pins.items()}
    range_values = None
    if ends is not None:
        range_values = {pin: {"bottom": values["definitions"][ends[0].label]["values"],
                              "top": values["definitions"][ends[1].label]["values"]}
                        for pin, values in outcome.pins.items()}
    try:
        outcome.model, outcome.checks, outcome.groups = cell_model(kit, name, mine, grid, chosen_values, merged,
                                                                   outcome.outputs, curved.rows, leave_out,
                                                                   range_values, written_constraints)
        outcome.fixed = curved.fixed
        outcome.disable_check = disable_rows(name, side_runs.disable_tasks, side_runs.disable_results, outcome.model)
    except (groups.GroupError, ThreeStateError, SequentialModelError) as error:
        outcome.error = f"timing groups: {error}"
        return outcome
    outcome.error = first_miss(outcome)
    return outcome
