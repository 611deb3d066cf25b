"""The table sweep: probe, merge, fill, fill check, fall-back to the full grid and unseen points."""

import queue

from . import cellrun, groups, tables
from .grouping import GroupingError, check_agreement, check_pin
from .logic import COMBINATIONAL


def probe_state(probes):
    """A side state with its probe values as tables, so that states merge as their full grids would."""
    first = probes[0].task
    state = groups.State(first.side, first.sense, {})
    for probe in probes:
        edge = probe.task.output_edge
        state.tables[groups.delay_table(edge)] = probe.values("delay")
        state.tables[groups.transition_table(edge)] = probe.values("slew")
    return state


def group_key(task):
    """Tasks that may share timing groups: one pin and output, one kind of arc and one bench."""
    return task.cell, task.output, task.pin, task.kind, task.pull


def grid_size(task):
    return len(task.slews) * len(task.loads)


def probe_size(task):
    """The first load at every slew and the cross: 28 points of a 10 x 10 grid."""
    middle_load = len(task.loads) // 2
    return len(task.slews) + len(task.loads) - 1 + (len(task.slews) - 1 if middle_load else 0)


def spent(result, parts):
    """The combined result of one side state and input edge, with its parts' ngspice seconds summed."""
    result.spice_seconds = sum(part.spice_seconds for part in parts)
    return result


def fill_record(task, check, full=None, off_grid=None):
    """What the fill of one shared grid did: its worst error per table at the check points and, once
    fallen back, the full grid's error at the check's off-grid points."""
    record = {"arc": f"{task.pin}->{task.output}", "kind": task.kind, "input_edge": task.input_edge,
              "output_edge": task.output_edge, "state": " ".join(f"{pin}={level}" for pin, level in task.side)
              or "no side pins", "pull": task.pull, "filled": check.filled, "checked": len(check.points),
              "tables": {}}
    for name, quantity in ((groups.delay_table(task.output_edge), "delay"),
                           (groups.transition_table(task.output_edge), "slew")):
        ratio, point, fill, direct = check.worst(quantity)
        record["tables"][name] = {"ratio": ratio, "kind": point.kind, "slew": point.slew, "load": point.load,
                                  "fill": fill, "direct": direct, "missed": ratio > 1}
    if full is not None and off_grid:
        grid = tables.Grid(tuple(task.slews), tuple(task.loads))
        record["full_grid_off_grid"] = {}
        for name, values, position in ((groups.delay_table(task.output_edge), full[0], 2),
                                       (groups.transition_table(task.output_edge), full[1], 3)):
            ratio, where, table, direct = tables.worst_unseen(grid, values, [(point[0], point[1], point[position])
                                                                             for point in off_grid])
            record["full_grid_off_grid"][name] = {"ratio": ratio, "slew": where[0], "load": where[1],
                                                  "table_value": table, "direct": direct}
    return record


def pin_groups(first, states, grouping):
    """The groups of one pin's side states: from the grouping file for a combinational pin where one is
    given, merged on the probes otherwise, and one a state for a three-state arc."""
    if first.kind == COMBINATIONAL and grouping is not None:
        where = f"{first.cell} {first.pin}->{first.output}"
        if (first.cell, first.output, first.pin) not in grouping:
            raise GroupingError(f"the grouping file has no groups of {where}; run isochron groups again")
        chosen = grouping[(first.cell, first.output, first.pin)]
        check_pin(chosen, states.values(), where)
        check_agreement(chosen, states.values(), first.corner.name, where)
        return [groups.Group(states[sides[0]].sense, (), [states[side] for side in sides]) for sides in chosen]
    if first.kind == COMBINATIONAL:
        return groups.merge_senses(list(states.values()))
    # Each side state of a three-state arc gives its own output edge, so none merge.
    return [groups.Group(state.sense, (), [state]) for state in states.values()]


class TableSweep:
    """Every arc task through its probe, a fill or a shared full grid, and unseen points.

    The side states of one pin and output are merged on their first loads and middle rows as soon as
    the last probe of the pin is in. Each group's tables then come from the state with the greatest
    delay there: filled from its cross where the fill holds at its check points, else from its full
    grid, split into one job a slew row. Every state runs its own unseen points against the group's
    tables. `jobs` maps each kind of step to the pool function that runs it.
    """

    def __init__(self, pool, jobs, tasks, progress, full_grid=False, grouping=None):
        self.pool, self.jobs, self.tasks, self.progress = pool, jobs, tasks, progress
        self.full_grid, self.grouping = full_grid, grouping
        self.done = queue.SimpleQueue()
        self.outstanding = 0
        self.remaining = {}
        self.by_pin = {}
        for index, task in enumerate(tasks):
            self.by_pin.setdefault(group_key(task), []).append(index)
        self.waiting = {pin: len(indices) for pin, indices in self.by_pin.items()}
        self.probes, self.checks, self.rows, self.unseen, self.off_grid = {}, {}, {}, {}, {}
        self.merged, self.tables_of, self.rows_waiting = {}, {}, {}
        # task index of a representative: [task indices that share its tables]
        self.shares = {}

    def submit(self, kind, key, argument):
        self.outstanding += 1
        self.progress.expect(1, 0)
        self.pool.apply_async(self.jobs[kind], (argument,), callback=lambda result: self.done.put((kind, key, result)),
                              error_callback=lambda error: self.done.put(("crash", key, error)))

    def settle(self, index, left):
        """Expect `left` more points from one task, correcting the estimate."""
        self.progress.unexpect(0, self.remaining[index] - left)
        self.remaining[index] = left

    def run(self):
        """Returns the results in the order of the tasks and {group_key: [[side] per group]}."""
        for index, task in enumerate(self.tasks):
            # Until its pin is merged a task is expected to run its whole grid, its checks and its unseen points.
            self.remaining[index] = grid_size(task) + len(task.unseen) + (0 if self.full_grid else len(task.fill_points))
            self.progress.expect(0, self.remaining[index])
            self.submit("probe", index, task)

        # Follow-up tasks are submitted before a task counts as done, so the count only reaches the total at the end.
        while self.outstanding:
            kind, key, result = self.done.get()
            self.outstanding -= 1
            if kind == "crash":
                raise result
            index = key[0] if kind == "row" else key
            if kind == "probe":
                points = probe_size(self.tasks[index]) if result.error is None else 0
            elif kind in ("row", "check"):
                points = result.ran
            else:
                points = len(result.unseen)
            self.remaining[index] -= points
            self.handle(kind, key, result)
            self.progress.finished(points, result.runs, result.hits)
        return [self.result(index) for index in range(len(self.tasks))], self.merged

    def handle(self, kind, key, result):
        if kind == "probe":
            self.probes[key] = result
            pin = group_key(self.tasks[key])
            self.waiting[pin] -= 1
            if not self.waiting[pin]:
                self.merge(pin)
        elif kind == "check":
            self.checked(key, result)
        elif kind == "row":
            self.row_done(key, result)
        elif kind == "off-grid":
            self.off_grid[key] = result
        else:
            self.unseen[key] = result

    def merge(self, pin):
        """Groups one pin's states once its last probe is in and starts each group's tables."""
        tasks, indices = self.tasks, self.by_pin[pin]
        if any(self.probes[index].error for index in indices):
            for index in indices:
                self.settle(index, 0)
            return
        by_side = {}
        for index in indices:
            by_side.setdefault(tasks[index].side, []).append(index)
        states = {side: probe_state([self.probes[index] for index in found]) for side, found in by_side.items()}
        found_groups = pin_groups(tasks[indices[0]], states, self.grouping)
        self.merged[pin] = [[state.side for state in group.states] for group in found_groups]
        for group in found_groups:
            chosen = groups.representative(group).side
            for index in by_side[chosen]:
                self.shares[index] = [other for state in group.states for other in by_side[state.side]
                                      if tasks[other].input_edge == tasks[index].input_edge]
        for index in indices:
            if index not in self.shares:
                self.settle(index, len(tasks[index].unseen))
            elif self.full_grid or not tasks[index].fill_points:
                self.run_rows(index)
            else:
                self.submit("check", index, (tasks[index], self.probes[index]))

    def give_tables(self, index, found):
        self.tables_of[index] = found
        for other in self.shares[index]:
            self.submit("unseen", other, (self.tasks[other], *found))

    def fail_shares(self, index):
        for other in self.shares[index]:
            self.settle(other, 0)

    def checked(self, index, result):
        self.checks[index] = result
        if result.error:
            self.settle(index, 0)
            self.fail_shares(index)
        elif result.filled:
            self.settle(index, len(self.tasks[index].unseen))
            self.give_tables(index, self.probes[index].fill())
        else:
            self.run_rows(index, result)

    def run_rows(self, index, check=None):
        task = self.tasks[index]
        starts = cellrun.row_starts(self.probes[index], check)
        self.rows_waiting[index] = len(starts)
        off = sum(point.cell is None for point in task.fill_points) if check is not None else 0
        self.settle(index, sum(len(task.loads) - len(known) for known in starts.values()) + off + len(task.unseen))
        if not starts:
            self.rows_waiting[index] = 1
            self.handle("row", (index, None), None)
        for slew_index, known in starts.items():
            self.submit("row", (index, slew_index), (task, slew_index, known))

    def row_done(self, key, result):
        index, slew_index = key
        if result is not None:
            self.rows.setdefault(index, {})[slew_index] = result
        self.rows_waiting[index] -= 1
        if self.rows_waiting[index]:
            return
        mine = self.rows.get(index, {})
        if any(row.error for row in mine.values()):
            self.settle(index, 0)
            self.fail_shares(index)
            return
        found = cellrun.full_tables(self.probes[index], {number: row.points for number, row in mine.items()})
        self.give_tables(index, found)
        # After a fall-back the fill's off-grid check points are run against the full grid too.
        if index in self.checks:
            points = [(point.slew, point.load) for point in self.tasks[index].fill_points if point.cell is None]
            self.submit("off-grid", index, (self.tasks[index], points, *found))

    def result(self, index):
        """One task's result: its own runs combined with the tables of the state whose grid it shares."""
        task, probe = self.tasks[index], self.probes[index]
        rows, checks, off_grid = self.rows, self.checks, self.off_grid
        owner = next((chosen for chosen, covered in self.shares.items() if index in covered), None)
        own = [*rows.get(index, {}).values(), *(part for part in (checks.get(index), off_grid.get(index)) if part)]
        if probe.error or owner is None:
            return spent(cellrun.combine(task, probe, own, None), [probe, *own])
        failed = [part.error for part in (checks.get(owner), *rows.get(owner, {}).values()) if part and part.error]
        if failed or owner not in self.tables_of:
            result = spent(cellrun.combine(task, probe, own, None), [probe, *own])
            if owner != index:
                result.error = result.error or f"{task.label} shares the grid of {self.tasks[owner].label}: {failed[0]}"
            return result
        result = spent(cellrun.combine(task, probe, own, self.unseen[index], *self.tables_of[owner]),
                       [probe, *own, self.unseen[index]])
        if index in self.shares:
            check = checks.get(index)
            result.points = probe_size(task) + sum(part.ran for part in rows.get(index, {}).values()) \
                + (check.ran if check else 0) + (len(off_grid[index].unseen) if index in off_grid else 0)
            result.full_points = grid_size(task)
            if check is not None:
                result.fill = fill_record(task, check, None if check.filled else self.tables_of[index],
                                          off_grid[index].unseen if index in off_grid else None)
        else:
            result.points = result.full_points = probe_size(task)
        if index in off_grid and off_grid[index].error:
            result.error = result.error or off_grid[index].error
        return result


def sweep_arcs(pool, jobs, tasks, progress, full_grid=False, grouping=None):
    """Runs a TableSweep. `grouping`, read from the committed file, gives the groups of every
    combinational pin, and a group whose states no longer agree at this corner stops the run."""
    return TableSweep(pool, jobs, tasks, progress, full_grid, grouping).run()
