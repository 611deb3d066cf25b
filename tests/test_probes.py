import io
from types import SimpleNamespace

import numpy as np
import pytest

from isochron import pool as workers
from isochron.arcs import cellrun, groups
from isochron.arcs.cellrun import ArcTask, ProbeResult, RowResult
from isochron.arcs.groups import State, merge, timing_groups, unseen_checks
from isochron.arcs.logic import Function, sensitised_arcs
from isochron.arcs.sweep import probe_state, sweep_arcs
from isochron.arcs.tables import Grid
from isochron.progress import Progress

PS = 1e-12
SLEWS = (1e-11, 1e-10, 1e-9)
LOADS = (1e-15, 1e-14, 1e-13)
GRID = Grid(SLEWS, LOADS)


class Corner:
    name = "toy"
    vdd = 1.2


def task(side, edge="rise", sense="positive_unate", pin="A", unseen=((5e-11, 5e-15),)):
    return ArcTask(Corner(), "toy", [], [], [], pin, "X", side, sense, edge, SLEWS, LOADS, {}, list(unseen), (1, 0),
                   None)


def point(delay, slew=None):
    return {"delay": delay, "slew": delay / 2 if slew is None else slew, "charge": 1e-15}


def probe(found_task, scale=1.0, bump=None):
    """A probe of a made-up cell whose delay is 100 ps + slew + 1 ps/fF, times scale."""
    def value(slew, load):
        return scale * (100 * PS + slew + load * 1e3)
    result = ProbeResult(found_task)
    result.first = [point(value(slew, LOADS[0])) for slew in SLEWS]
    result.row = [result.first[1]] + [point(value(SLEWS[1], load)) for load in LOADS[1:]]
    result.column = [point(value(slew, LOADS[1])) for slew in SLEWS]
    result.column[1] = result.row[1]
    if bump is not None:
        index, factor = bump
        entry = (result.first + result.row[1:])[index]
        entry["delay"] *= factor
    return result


# cube merge on a three-input toy function

def test_a_state_that_differs_in_one_point_stays_apart_from_the_cube():
    function = Function.parse("(A&B&C)|(A&!(B&C))")
    arcs = [arc for arc in sensitised_arcs(["A", "B", "C"], "X", function) if arc.pin == "A"]
    assert len(arcs) == 4
    base = np.array([[100.0, 200.0], [300.0, 400.0]]) * PS
    states = []
    for arc in arcs:
        delay = base.copy()
        if arc.side == (("B", 1), ("C", 1)):
            delay[0, 1] *= 1.02
        states.append(State(arc.side, arc.sense, {"cell_rise": delay.tolist(), "rise_transition": (base / 2).tolist()}))

    found = merge(states)

    assert [group.when for group in found] == ["!B", "B&!C", "B&C"]
    assert [state.label for state in found[-1].states] == ["B=1 C=1"]


# probe points against the merge bound

# The bound is 1 % of the larger value, so 1.0101 is its edge.
@pytest.mark.parametrize("factor, merged", [(1.0100, True), (1.0102, False)])
def test_probe_points_merge_just_inside_the_bound_and_not_just_past_it(factor, merged):
    sides = [(("B", 0),), (("B", 1),)]
    states = []
    for number, side in enumerate(sides):
        bump = (4, factor) if number else None
        probes = [probe(task(side, edge), bump=bump) for edge in ("rise", "fall")]
        states.append(probe_state(probes))

    found = groups.merge_senses(states)

    assert len(found) == (1 if merged else 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_greatest_delay_at_the_probes_gives_the_shared_grid(order):
    sides = [(("B", 0),), (("B", 1),)]
    states = [probe_state([probe(task(side, edge), scale=1 + 0.005 * number)
                                         for edge in ("rise", "fall")])
              for number, side in enumerate(sides)]
    states = [states[index] for index in order]

    found = groups.merge_senses(states)

    assert len(found) == 1
    assert groups.representative(found[0]).side == (("B", 1),)


def test_given_groups_are_kept_even_where_their_tables_now_agree():
    flat = np.full((2, 2), 100 * PS).tolist()
    states = [State(side, "positive_unate", {"cell_rise": flat, "rise_transition": flat})
              for side in [(("B", 0), ("C", 0)), (("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1))]]
    given = [[states[0].side, states[1].side], [states[2].side, states[3].side]]

    written = timing_groups(states, given)

    assert [(group.kind, group.when) for group in written] == [("when", "!B"), ("when", "B"), ("default", None)]
    assert timing_groups(states)[0].kind == "single"


# unseen check of a merged group

FOUR = [(("B", 0), ("C", 0)), (("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1))]


@pytest.mark.parametrize("slow_at", [1, 3])
def test_merged_group_fails_on_a_covered_state_other_than_the_first(slow_at):
    grid = Grid((1e-11, 1e-10), (1e-15, 1e-14))
    flat = np.full((2, 2), 100 * PS).tolist()
    states = []
    for number, side in enumerate(FOUR):
        delay = 110 * PS if number == slow_at else 100 * PS
        found = State(side, "positive_unate", {"cell_rise": flat, "rise_transition": flat})
        found.unseen = {"rise": [(5e-11, 5e-15, delay, 100 * PS)]}
        states.append(found)

    written = timing_groups(states, [FOUR])
    rows = {row["table"].split("/")[-1]: row for row in unseen_checks("toy", grid, written[0], "toy")}

    assert written[0].kind == "single"
    assert rows["cell_rise"]["ratio"] > 1
    assert rows["cell_rise"]["state"] == states[slow_at].label
    assert rows["rise_transition"]["ratio"] == pytest.approx(0, abs=1e-9)


# the sweep's order of work, with a pool that runs each job at once

class InlinePool:
    def __init__(self):
        self.jobs = []

    def apply_async(self, function, arguments, callback, error_callback):
        self.jobs.append(function.__name__)
        try:
            found = function(*arguments)
        except Exception as error:
            error_callback(error)
            return
        callback(found)


def fake_jobs(monkeypatch, scales, failing_row=None):
    """Stand-in jobs. Each adds its own share of ngspice time: a probe 1 s, a row 0.25 s and the
    unseen points 0.125 s."""
    session = SimpleNamespace(seconds=0.0)

    def run_probe(bench, kit, found_task):
        session.seconds += 1.0
        result = probe(found_task, scale=scales[found_task.side])
        result.runs = len(SLEWS) + len(LOADS) - 1
        result.charge = 1e-15
        return result

    def run_row(bench, kit, found_task, slew_index, known):
        session.seconds += 0.25
        result = RowResult(found_task, slew_index, runs=len(LOADS) - 1, ran=len(LOADS) - len(known))
        if failing_row == (found_task.side, slew_index):
            result.error = "no convergence"
            return result
        scale = scales[found_task.side]
        result.points = [point(scale * (100 * PS + SLEWS[slew_index] + load * 1e3)) for load in LOADS]
        return result

    def run_unseen(bench, kit, found_task, delays, slews):
        session.seconds += 0.125
        result = cellrun.ArcResult(found_task, runs=1)
        result.unseen = [(5e-11, 5e-15, 1.0, 1.0)]
        return result

    monkeypatch.setattr(cellrun, "run_probe", run_probe)
    monkeypatch.setattr(cellrun, "run_row", run_row)
    monkeypatch.setattr(cellrun, "run_unseen", run_unseen)
    monkeypatch.setitem(workers._worker, "bench", SimpleNamespace(session=session))
    monkeypatch.setitem(workers._worker, "kit", None)
    return session


def test_states_that_agree_at_the_probes_share_one_grid(monkeypatch):
    sides = FOUR
    scales = {sides[0]: 1.0, sides[1]: 1.004, sides[2]: 1.5, sides[3]: 2.0}
    session = fake_jobs(monkeypatch, scales)
    tasks = [task(side, edge) for side in sides for edge in ("rise", "fall")]
    pool = InlinePool()

    results, merged = sweep_arcs(pool, workers.TABLE_JOBS, tasks, Progress("toy", io.StringIO()))

    assert merged[("toy", "X", "A", "combinational", None)] == [[sides[0], sides[1]], [sides[2]], [sides[3]]]
    # three grids of two edges with two rows each beside the probe's middle row
    assert pool.jobs.count("row_job") == 3 * 2 * 2
    assert pool.jobs.count("unseen_job") == 8
    assert all(result.error is None for result in results)
    assert results[0].delay == results[2].delay
    assert results[0].delay[2][2] == pytest.approx(1.004 * (100 * PS + SLEWS[2] + LOADS[2] * 1e3), rel=1e-6, abs=0)
    assert results[4].delay[2][2] == pytest.approx(1.5 * (100 * PS + SLEWS[2] + LOADS[2] * 1e3), rel=1e-6, abs=0)
    assert [result.unseen for result in results] == [[(5e-11, 5e-15, 1.0, 1.0)]] * 8
    # Every job's ngspice time lands in one result: 8 probes, 12 rows and 8 unseen sets. A state that
    # runs its group's grid carries its two rows, and a state that shares it carries none.
    assert session.seconds == 8 * 1.0 + 12 * 0.25 + 8 * 0.125
    assert sum(result.spice_seconds for result in results) == session.seconds
    assert sorted({result.spice_seconds for result in results}) == [1.125, 1.625]


def test_a_failed_row_fails_every_state_that_shares_the_grid(monkeypatch):
    sides = [(("B", 0),), (("B", 1),)]
    fake_jobs(monkeypatch, {sides[0]: 1.0, sides[1]: 1.0}, failing_row=(sides[0], 2))
    tasks = [task(side, edge) for side in sides for edge in ("rise", "fall")]

    results, _ = sweep_arcs(InlinePool(), workers.TABLE_JOBS, tasks, Progress("toy", io.StringIO()))

    assert results[0].error == "no convergence"
    assert "shares the grid" in results[2].error and "no convergence" in results[2].error
    assert all(result.delay is None for result in results[::2])


# progress lines

def test_progress_prints_a_line_at_each_tenth_when_not_a_terminal():
    stream = io.StringIO()
    progress = Progress("tt arcs", stream)
    progress.expect(20, 200)
    for _ in range(20):
        progress.finished(10, 9, 1)

    lines = stream.getvalue().splitlines()
    assert len(lines) == 10
    assert lines[-1].startswith("tt arcs: 20/20 tasks, 180 runs, 20 cache hits, ")
    assert lines[-1].endswith(", done")
    assert "\r" not in stream.getvalue()
