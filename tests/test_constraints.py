import math
from dataclasses import dataclass

import numpy as np
import pytest

from isochron.arcs import constraints, sequential, tables
from isochron.arcs.constraints import ConstraintResult, SearchError


# bracket and bisection

def test_a_bracket_that_does_not_fail_at_either_end_fails():
    with pytest.raises(SearchError, match="works at the first end and works at the second"):
        constraints.search(lambda offset: True, 100e-12, -100e-12, "toy")


def test_a_bracket_that_fails_at_both_ends_fails():
    with pytest.raises(SearchError, match="fails at the first end and fails at the second"):
        constraints.search(lambda offset: False, 100e-12, -100e-12, "toy")


def test_a_bracket_with_its_ends_swapped_fails():
    with pytest.raises(SearchError, match="fails at the first end and works at the second"):
        constraints.search(lambda offset: offset < 0, 100e-12, -100e-12, "toy")


def test_a_bracket_without_width_fails():
    with pytest.raises(SearchError, match="no width"):
        constraints.search(lambda offset: True, 5e-12, 5e-12, "toy")


def test_a_negative_hold_is_found_on_a_toy_with_a_known_threshold():
    threshold = -137.3e-12
    calls = []

    def keeps(offset):
        calls.append(offset)
        return offset >= threshold

    found = constraints.search(keeps, 800e-12, -800e-12, "toy hold")
    assert found.value < 0
    assert threshold <= found.value <= threshold + constraints.RESOLUTION
    assert found.failing < threshold
    # The count of runs follows from the bracket alone
    assert found.runs == len(calls) == 2 + math.ceil(math.log2(1600e-12 / constraints.RESOLUTION))


def test_the_search_returns_the_passing_end_whichever_side_it_lies():
    found = constraints.search(lambda offset: offset <= 42e-12, -500e-12, 500e-12, "toy")
    assert 42e-12 - constraints.RESOLUTION <= found.value <= 42e-12
    assert found.failing > 42e-12


def test_the_count_of_bisections_for_a_bracket():
    assert constraints.bisections(1e-12) == 1
    assert constraints.bisections(1.01e-12) == 2
    with pytest.raises(SearchError):
        constraints.bisections(0.0)
    with pytest.raises(SearchError):
        constraints.bisections(float("nan"))


# delay degradation

def test_ten_percent_degradation_rule():
    assert not constraints.degraded(109.9e-12, 100e-12)
    assert constraints.degraded(110.1e-12, 100e-12)


def test_degradation_refuses_a_reference_that_is_no_delay():
    with pytest.raises(SearchError):
        constraints.degraded(100e-12, 0.0)
    with pytest.raises(SearchError):
        constraints.degraded(float("nan"), 100e-12)
    with pytest.raises(SearchError):
        constraints.degraded(None, 100e-12)


# the output of one run

def _edge(times, start, stop, low, high):
    return np.interp(times, [start, stop], [low, high])


def test_judge_reads_the_crossing_after_the_clock():
    times = np.linspace(0, 2e-9, 2001)
    volts = _edge(times, 1.0e-9, 1.1e-9, 0.0, 1.2)
    reached, delay = constraints.judge(times, volts, 1.2, 1, 0.9e-9, "toy")
    assert reached
    assert delay == pytest.approx(0.15e-9, abs=1e-13)


def test_judge_fails_an_output_that_loses_the_value():
    times = np.linspace(0, 3e-9, 3001)
    volts = np.where(times < 2e-9, _edge(times, 1.0e-9, 1.1e-9, 0.0, 1.2), _edge(times, 2.0e-9, 2.2e-9, 1.2, 1.0))
    # 1.0 V is 16.7 % of the swing toward the other rail
    assert constraints.judge(times, volts, 1.2, 1, 0.9e-9, "toy")[0] is False
    kept = np.where(times < 2e-9, _edge(times, 1.0e-9, 1.1e-9, 0.0, 1.2), _edge(times, 2.0e-9, 2.2e-9, 1.2, 1.1))
    assert constraints.judge(times, kept, 1.2, 1, 0.9e-9, "toy")[0] is True


def test_judge_of_a_falling_output():
    times = np.linspace(0, 2e-9, 2001)
    volts = _edge(times, 1.0e-9, 1.1e-9, 1.2, 0.0)
    reached, delay = constraints.judge(times, volts, 1.2, 0, 0.9e-9, "toy")
    assert reached and delay == pytest.approx(0.15e-9, abs=1e-13)
    assert constraints.judge(times, volts, 1.2, 1, 0.9e-9, "toy") == (False, None)


def test_judge_refuses_a_garbled_vector():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        constraints.judge(times, np.full(11, np.nan), 1.2, 1, 0.5e-9, "toy")
    with pytest.raises(ValueError, match="before the clock"):
        constraints.judge(times, np.zeros(11), 1.2, 1, 2e-9, "toy")


def test_a_preamble_that_leaves_the_output_on_the_wrong_rail_fails():
    times = np.linspace(0, 2e-9, 201)
    high = np.full(201, 1.2)
    with pytest.raises(sequential.SequentialError, match="not within 10% of the low rail"):
        sequential.check_rail(times, high, 1.2, 0, 1.8e-9, "toy")
    assert sequential.check_rail(times, np.full(201, 0.11), 1.2, 0, 1.8e-9, "toy") == pytest.approx(0.11)
    with pytest.raises(sequential.SequentialError):
        sequential.check_rail(times, np.full(201, 0.13), 1.2, 0, 1.8e-9, "toy")


def test_a_preamble_whose_times_are_garbled_fails(tmp_path):
    text = (sequential.TEMPLATES / sequential.TEMPLATE).read_text()
    missing = tmp_path / "missing.sp"
    missing.write_text(text.replace("preamble_end=1.8e-9", ""))
    with pytest.raises(sequential.SequentialError, match="no preamble_end"):
        sequential.read_preamble(missing)
    backwards = tmp_path / "backwards.sp"
    backwards.write_text(text.replace("preamble_clock=400e-12", "preamble_clock=50e-12"))
    with pytest.raises(sequential.SequentialError, match="not in order"):
        sequential.read_preamble(backwards)
    word = tmp_path / "word.sp"
    word.write_text(text.replace("preamble_release=100e-12", "preamble_release=soon"))
    with pytest.raises(sequential.SequentialError, match="not a number"):
        sequential.read_preamble(word)


# tables and their unseen points

def test_unseen_points_lie_off_the_grid_in_both_axes_and_in_the_last_interval():
    rows, columns = (0, 3, 6, 9), (0, 3, 6, 9)
    inside, last = constraints.unseen_positions(rows, columns)
    assert inside[0] not in rows and inside[1] not in columns
    assert 0 < inside[0] < 6 and 0 < inside[1] < 6
    assert 6 < last[0] < 9 and 6 < last[1] < 9
    # equal intervals: the rows take the first, the columns the last
    assert inside == (1, 4)


def test_no_unseen_point_is_left_on_a_full_index():
    assert constraints.unseen_positions(tuple(range(10)), tuple(range(10))) == []


@dataclass
class _Task:
    cell: str = "toy"
    pin: str = "D"
    related: str = "CLK"
    kind: str = constraints.SETUP
    edge: str = "rise"
    pin_slew: float = 0.0
    related_slew: float = 0.0


def test_an_unseen_point_against_the_table_by_hand():
    # every corner differs
    table = constraints.ConstraintTable(constraints.SETUP, "rise", (0.1e-9, 1.0e-9), (0.2e-9, 2.0e-9),
                                        [[10e-12, 40e-12], [70e-12, 200e-12]])
    # off the grid in both axes: a third of the way along the rows, half along the columns
    task = _Task(pin_slew=0.4e-9, related_slew=1.1e-9)
    by_hand = (2 / 3) * 0.5 * 10e-12 + (1 / 3) * 0.5 * 70e-12 + (2 / 3) * 0.5 * 40e-12 + (1 / 3) * 0.5 * 200e-12
    assert tables.bilinear(table.pin_slews, table.related_slews, table.values, 0.4e-9, 1.1e-9) == pytest.approx(by_hand)
    # 5 % of a direct 60 ps is 3 ps
    near = constraints.unseen_row(table, ConstraintResult(task, value=by_hand + 2.9e-12))
    far = constraints.unseen_row(table, ConstraintResult(task, value=by_hand + 3.6e-12))
    assert near["ratio"] < 1 < far["ratio"]
    # the 2 ps floor near zero
    small = constraints.unseen_row(table, ConstraintResult(task, value=by_hand - 1.9e-12))
    assert small["bound"] == pytest.approx(max(0.05 * abs(by_hand - 1.9e-12), 2e-12))


@dataclass
class _Plan:
    corner: object
    cell: str = "toy"
    ports: tuple = ()
    inputs: tuple = ()
    outputs: tuple = ()
    slews: tuple = tuple(float(value) for value in np.geomspace(18.6e-12, 2507.4e-12, 10))
    load: float = 2e-15
    edges: dict = None
    header: object = None
    roles: object = sequential.Roles("CLK", "RESET_B", 0, "D", "IQ", "IQN")
    preamble: object = None
    output: str = "Q"


@dataclass
class _Corner:
    name: str = "toy"


def _run_with(value):
    def run(tasks):
        return [ConstraintResult(task, value=value(task)) for task in tasks]
    return run


def test_a_plane_holds_on_the_first_grid():
    found = constraints.search_tables(_Plan(_Corner()), _run_with(
        lambda task: 0.3 * task.pin_slew - 0.1 * task.related_slew + (5e-12 if task.edge == "rise" else -3e-12)))
    assert found.error is None
    assert len(found.rounds) == 1
    table = found.tables[(constraints.HOLD, "fall")]
    assert len(table.pin_slews) == len(table.related_slews) == 4
    assert all(row["ratio"] < 1e-6 for row in table.unseen)


def test_a_bent_table_gains_the_points_where_it_missed():
    def bent(task):
        return 100e-12 * math.sqrt(task.pin_slew / 1e-9) + (task.kind == constraints.HOLD) * 1e-12
    found = constraints.search_tables(_Plan(_Corner()), _run_with(bent), rounds=1)
    first = found.rounds[0]
    assert first["missed"]
    # the second round's index holds the positions of the first round's misses
    for kind, points in first["missed"].items():
        rows, columns = found.rounds[1]["indices"][kind]
        assert all(row in rows and column in columns for row, column in points)
    assert found.rounds[1]["searches"] > 0


def test_a_failed_search_fails_the_tables():
    def run(tasks):
        return [ConstraintResult(task, error="the bracket does not hold") if task.unseen else
                ConstraintResult(task, value=1e-12) for task in tasks]
    found = constraints.search_tables(_Plan(_Corner()), run)
    assert found.error == "the bracket does not hold"


# the flop's pins

@dataclass
class _State:
    kind: str
    variables: tuple
    attributes: tuple


def test_roles_of_the_flop_from_its_state_group():
    state = _State("ff", ("IQ", "IQN"), (("clear", '"!RESET_B"'), ("clocked_on", '"CLK"'), ("next_state", '"D"')))
    found = sequential.roles("toy", state)
    assert (found.clock, found.clear, found.clear_level, found.data) == ("CLK", "RESET_B", 0, "D")


def test_roles_refuse_what_is_not_built():
    falling = _State("ff", ("IQ", "IQN"), (("clocked_on", '"!CLK"'), ("next_state", '"D"'), ("clear", '"!R"')))
    with pytest.raises(sequential.SequentialError, match="falling edge"):
        sequential.roles("toy", falling)
    preset = _State("ff", ("IQ", "IQN"), (("clocked_on", '"CLK"'), ("next_state", '"D"'), ("preset", '"!S"')))
    with pytest.raises(sequential.SequentialError, match="preset"):
        sequential.roles("toy", preset)
    latch = _State("latch", ("IQ", "IQN"), (("enable", '"GATE"'), ("data_in", '"D"')))
    with pytest.raises(sequential.SequentialError, match="latch"):
        sequential.roles("toy", latch)
