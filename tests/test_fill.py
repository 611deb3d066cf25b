import io
from types import SimpleNamespace

import numpy as np
import pytest

from isochron import corner_report
from isochron import pool as workers
from isochron.arcs import cellrun, tables
from isochron.arcs.cellrun import ArcTask, ProbeResult
from isochron.arcs.sweep import sweep_arcs
from isochron.arcs.tables import CheckPoint, Grid, fill_check_points, separable_fill
from isochron.progress import Progress
from test_probes import InlinePool

PS, FF = 1e-12, 1e-15
GRID = Grid(tuple(tables.geometric(18.6e-12, 2.5074e-9, 5)), tuple(tables.geometric(1e-15, 300e-15, 5)))
# off-grid slews with edges, the first in the last interval
OFF_SLEWS = (1.9e-9, 60e-12, 300e-12)


class Corner:
    name = "toy"
    vdd = 1.2


def separable(slew, load):
    """An additive table whose four corners all differ."""
    return 40 * PS + 0.35 * slew + 3 * PS * np.sqrt(slew / 1e-9) + 1.8e3 * load + 2 * PS * np.sqrt(load / FF)


def product(slew, load):
    """Not separable: the slew and load terms add in quadrature, as a one-stage cell's do."""
    return 20 * PS + np.hypot(0.35 * slew, 1.8e3 * load)


def grid_table(function, grid=GRID):
    return [[function(slew, load) for load in grid.loads] for slew in grid.slews]


def cross(function, grid=GRID):
    table = grid_table(function, grid)
    middle_slew, middle_load = grid.middle
    return [row[middle_load] for row in table], table[middle_slew]


# the fill itself

def test_the_fill_of_a_separable_table_is_exact():
    table = grid_table(separable)
    corners = [table[0][0], table[0][-1], table[-1][0], table[-1][-1]]
    assert len(set(corners)) == 4

    filled = separable_fill(*cross(separable), *GRID.middle)

    np.testing.assert_allclose(filled, table, rtol=1e-12, atol=0)


def test_the_fill_keeps_its_cross():
    column, row = cross(product)

    filled = np.array(separable_fill(column, row, *GRID.middle))

    np.testing.assert_allclose(filled[:, GRID.middle[1]], column, rtol=1e-12)
    np.testing.assert_allclose(filled[GRID.middle[0]], row, rtol=1e-12)


def test_the_fill_of_a_table_that_is_not_separable_misses_at_its_corners():
    filled = separable_fill(*cross(product), *GRID.middle)
    corners = [(GRID.slews[i], GRID.loads[j], product(GRID.slews[i], GRID.loads[j])) for i in (0, -1) for j in (0, -1)]

    worst = tables.worst_unseen(GRID, filled, corners)

    assert worst[0] > 1


@pytest.mark.parametrize("column, row", [([1.0, 2.0, np.nan], [0.5, 2.0, 3.0]), ([1.0, 2.0, 3.0], [0.5, 2.5, 3.0])])
def test_a_garbled_cross_is_refused(column, row):
    with pytest.raises(ValueError):
        separable_fill(column, row, 1, 1)


# check points

def test_check_points_start_with_the_corners_and_hold_the_last_interval():
    points = fill_check_points(GRID, OFF_SLEWS, "toy A->Y")

    assert [point.kind for point in points[:4]] == ["corner"] * 4
    assert {point.cell for point in points[:4]} == {(0, 0), (0, 4), (4, 0), (4, 4)}
    interior = points[4:]
    assert len(interior) == 4
    grid_points = [point for point in interior if point.kind == "grid"]
    assert grid_points and all(2 not in point.cell for point in grid_points)
    off = [point for point in interior if point.kind == "off-grid"]
    assert off and off[0].slew == OFF_SLEWS[0] and GRID.loads[-2] < off[0].load < GRID.loads[-1]
    assert all(point.slew not in GRID.slews and point.load not in GRID.loads for point in off)
    assert points == fill_check_points(GRID, OFF_SLEWS, "toy A->Y")


def test_check_points_need_an_off_grid_slew_in_the_last_interval():
    with pytest.raises(ValueError, match="last slew interval"):
        fill_check_points(GRID, (60e-12, 1.9e-9), "toy A->Y")


# the check in a worker, with made-up direct values

def task(points=(), side=(), unseen=((300e-12, 20 * FF),)):
    edges = {slew: SimpleNamespace(target=slew) for slew in (*GRID.slews, *OFF_SLEWS)}
    return ArcTask(Corner(), "toy", [], [], [], "A", "Y", side, "positive_unate", "rise", GRID.slews, GRID.loads,
                   edges, list(unseen), (GRID.middle[0], 0), None, fill_points=tuple(points))


def fake_points(monkeypatch, truth, changed=None):
    """Direct runs read `truth`; `changed` maps a (slew, load) to a function of the true value."""
    bench = SimpleNamespace(runs=0, session=SimpleNamespace(seconds=0.0))

    def point(bench_used, found_task, edge, load, window, guess_slew, whole_edge=True):
        bench.runs += 1
        value = truth(edge.target, load)
        if changed and (edge.target, load) in changed:
            value = changed[(edge.target, load)](value)
        return {"delay": value, "slew": value / 2, "charge": 1 * FF}, False

    monkeypatch.setattr(cellrun, "_point", point)
    monkeypatch.setattr(cellrun, "_use_cell", lambda *arguments: None)
    monkeypatch.setitem(workers._worker, "bench", bench)
    monkeypatch.setitem(workers._worker, "kit", None)
    return bench


def checked(monkeypatch, truth, changed=None):
    points = fill_check_points(GRID, OFF_SLEWS, "toy")
    found_task = task(points)
    bench = fake_points(monkeypatch, truth, changed)
    probe = cellrun.run_probe(bench, None, found_task)
    return cellrun.run_fill_check(bench, None, found_task, probe, points), points


def interior_grid_point(points):
    return next(point for point in points if point.kind == "grid")


# The fill is below the direct value by `error` of the direct value at one interior grid point.
@pytest.mark.parametrize("error, filled", [(0.0498, True), (0.0502, False)])
def test_the_fill_falls_back_just_past_5_percent_and_not_just_inside(monkeypatch, error, filled):
    points = fill_check_points(GRID, OFF_SLEWS, "toy")
    chosen = interior_grid_point(points)

    check, _ = checked(monkeypatch, separable, {(chosen.slew, chosen.load): lambda value: value / (1 - error)})

    assert check.filled is filled
    assert {entry[0] for entry in check.points} >= set(points)
    assert check.worst("delay")[1] == chosen


# At the small values here 5 % is below 2 ps, so the floor sets the bound.
@pytest.mark.parametrize("shift, filled", [(1.9 * PS, True), (2.1 * PS, False)])
def test_the_fill_holds_within_the_2_ps_floor(monkeypatch, shift, filled):
    def small(slew, load):
        return 8 * PS + 0.004 * slew + 20 * load

    points = fill_check_points(GRID, OFF_SLEWS, "toy")
    chosen = interior_grid_point(points)
    assert 0.05 * small(chosen.slew, chosen.load) < 1 * PS

    # The made-up slew is half the delay, so it moves by half the shift and only the delay meets the floor.
    check, _ = checked(monkeypatch, small, {(chosen.slew, chosen.load): lambda value: value + shift})

    assert check.filled is filled
    assert check.worst("delay")[0] == pytest.approx(shift / (2 * PS))


def test_a_miss_at_a_table_corner_falls_back_before_the_interior_points(monkeypatch):
    check, points = checked(monkeypatch, product)

    assert not check.filled
    assert [entry[0] for entry in check.points] == points[:4]


def test_the_separable_table_fills_and_every_point_is_run_once(monkeypatch):
    check, points = checked(monkeypatch, separable)

    assert check.filled
    checked_points = [entry[0] for entry in check.points]
    assert checked_points[:4] == points[:4] and set(checked_points) >= set(points)
    assert {point.kind for point in checked_points} == {"corner", "grid", "off-grid", "first load"}
    # exact on the grid; off it only bilinear interpolation's own error is left
    assert max(max(entry[2:4]) for entry in check.points if entry[0].cell is not None) < 1e-9
    assert max(max(entry[2:4]) for entry in check.points) < 0.1


# the sweep

def sweep(monkeypatch, truth, full_grid=False, failing=None):
    points = fill_check_points(GRID, OFF_SLEWS, "toy")
    tasks = [task(points, side, unseen=[(OFF_SLEWS[1], 20 * FF)]) for side in [(("B", 0),), (("B", 1),)]]
    bench = fake_points(monkeypatch, truth)
    if failing is not None:
        real = cellrun._point

        def point(bench_used, found_task, edge, load, *arguments, **keywords):
            if found_task.side == failing and load == GRID.loads[-1]:
                raise cellrun.RunFailed(f"{found_task.label}: no convergence at load {load / FF:.4g} fF")
            return real(bench_used, found_task, edge, load, *arguments, **keywords)

        monkeypatch.setattr(cellrun, "_point", point)
    pool = InlinePool()
    results, _ = sweep_arcs(pool, workers.TABLE_JOBS, tasks, Progress("toy", io.StringIO()), full_grid)
    return results, pool, bench


def test_a_group_that_fills_runs_no_row(monkeypatch):
    results, pool, bench = sweep(monkeypatch, separable)

    assert "row_job" not in pool.jobs and pool.jobs.count("check_job") == 1
    np.testing.assert_allclose(results[0].delay, grid_table(separable), rtol=1e-12)
    assert results[0].fill["filled"] and results[1].fill is None
    # two probes of 13 (the first load and the cross), the check points off the first load and one
    # unseen point each
    ran = sum(point.cell is None or point.cell[1] != 0 for point in fill_check_points(GRID, OFF_SLEWS, "toy"))
    assert bench.runs == 2 * 13 + ran + 2
    assert results[0].points == 13 + ran and results[0].full_points == 25


def test_a_group_that_falls_back_runs_its_full_grid_and_the_off_grid_points(monkeypatch):
    results, pool, bench = sweep(monkeypatch, product)

    assert pool.jobs.count("row_job") == 4 and pool.jobs.count("points_job") == 1
    np.testing.assert_allclose(results[0].delay, grid_table(product), rtol=1e-12)
    record = results[0].fill
    assert not record["filled"] and record["checked"] == 4
    assert record["tables"]["cell_rise"]["missed"]
    assert set(record["full_grid_off_grid"]) == {"cell_rise", "rise_transition"}
    # 25 grid points, 2 off-grid points and one unseen point for the group's state, a probe and one
    # unseen point for the other
    assert bench.runs == 25 + 2 + 1 + 13 + 1


def test_full_grid_runs_no_check(monkeypatch):
    results, pool, bench = sweep(monkeypatch, separable, full_grid=True)

    assert "check_job" not in pool.jobs and pool.jobs.count("row_job") == 4
    assert results[0].fill is None and results[0].points == results[0].full_points == 25
    assert bench.runs == 25 + 13 + 2


def test_a_failed_cross_run_fails_the_arc_and_is_never_filled(monkeypatch):
    results, pool, _ = sweep(monkeypatch, separable, failing=(("B", 1),))

    assert "check_job" not in pool.jobs and "row_job" not in pool.jobs
    assert all(result.delay is None for result in results)
    assert "no convergence at load 300 fF" in results[1].error


# the report of fallen-back tables

def record(arc, ratio, table="cell_rise"):
    other = "rise_transition" if table == "cell_rise" else "cell_rise"
    return {"arc": arc, "kind": "combinational", "input_edge": "rise", "output_edge": "rise", "state": "B=1",
            "pull": None, "filled": False, "checked": 4, "corner": "toy",
            "tables": {table: {"ratio": ratio, "kind": "corner", "slew": 18.6e-12, "load": 1e-15, "fill": 10 * PS,
                               "direct": 12 * PS, "missed": ratio > 1},
                       other: {"ratio": 0.5, "kind": "corner", "slew": 18.6e-12, "load": 1e-15, "fill": 10 * PS,
                               "direct": 10.5 * PS, "missed": False}}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_fallen_back_tables_are_listed_alike_in_either_order(order):
    found = [record("A->Y", 3.5), record("B->Y", 12.25, "rise_transition")]
    cells = [{"name": "toy", "fill": [found[index] for index in order], "table_points": 120, "full_points": 200}]

    lines = corner_report.fill_section(cells)

    listed = [line.split(" | ")[1:5] for line in lines if line.startswith("| toy | ") and "->" in line]
    assert listed == [["A->Y rise", "B=1", "toy", "cell_rise"], ["A->Y rise", "B=1", "toy", "rise_transition"],
                      ["B->Y rise", "B=1", "toy", "cell_rise"], ["B->Y rise", "B=1", "toy", "rise_transition"]]
    summary = next(line for line in lines if line.startswith("| toy | 0 | 4 |"))
    assert "rise_transition -16.67 % (12.25)" in summary and "120 | 200" in summary
