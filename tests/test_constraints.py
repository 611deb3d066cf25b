import math
from dataclasses import dataclass
from types import SimpleNamespace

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


class _Threshold:
    """A toy flop that passes at offsets above a threshold, counting its runs."""

    def __init__(self, threshold):
        self.threshold, self.offsets = threshold, []

    def __call__(self, offset):
        self.offsets.append(offset)
        return offset > self.threshold


def test_the_near_bracket_of_a_grid_point_by_hand():
    task = SimpleNamespace(estimate=100e-12, unseen=False)
    assert constraints.near_bracket(task, 1e-9, -1e-9) == pytest.approx((110e-12, 90e-12, 0.5e-12))
    # the 2 ps floor, and the full bracket's ends
    task = SimpleNamespace(estimate=-10e-12, unseen=False)
    assert constraints.near_bracket(task, 1e-9, -1e-9) == pytest.approx((-6e-12, -14e-12, 0.5e-12))
    assert constraints.near_bracket(task, -8e-12, -12e-12)[:2] == pytest.approx((-8e-12, -12e-12))


@pytest.mark.parametrize("value, high, low", [
    (100e-12, 100e-12 / 0.95, 100e-12 / 1.05),
    (-100e-12, -100e-12 / 1.05, -100e-12 / 0.95),
    (10e-12, 12e-12, 8e-12),
    (-10e-12, -8e-12, -12e-12),
])
def test_the_values_within_the_bound_by_hand(value, high, low):
    found = constraints.within_bound(value)
    assert found == pytest.approx((high, low), abs=2e-15)
    # both ends meet the bound of unseen_row, and a step past either does not
    for end, step in ((found[0], 0.01e-12), (found[1], -0.01e-12)):
        task = _Task(pin_slew=0.5e-9, related_slew=0.5e-9)
        flat = constraints.ConstraintTable(constraints.SETUP, "rise", (0.1e-9, 1e-9), (0.1e-9, 1e-9),
                                           [[value, value], [value, value]])
        assert constraints.unseen_row(flat, ConstraintResult(task, value=end))["ratio"] <= 1
        assert constraints.unseen_row(flat, ConstraintResult(task, value=end + step))["ratio"] > 1


def test_a_centre_within_its_bound_takes_six_runs():
    toy = _Threshold(-37.3e-12)
    found = constraints.search_task(toy, 1e-9, -1e-9, SimpleNamespace(estimate=-36e-12, unseen=True, label="toy"))
    assert len(toy.offsets) == 1 + 2 + 3
    assert found.value > -37.3e-12 >= found.failing
    assert found.value - found.failing <= (4e-12 / 8) * (1 + 1e-9)


def test_a_centre_past_its_bound_is_searched_in_full():
    toy = _Threshold(-42.3e-12)
    found = constraints.search_task(toy, 1e-9, -1e-9, SimpleNamespace(estimate=-36e-12, unseen=True, label="toy"))
    assert found.value > -42.3e-12 >= found.failing
    assert found.value - found.failing <= constraints.RESOLUTION * (1 + 1e-9)


@pytest.mark.parametrize("estimate", [-40e-12, -30e-12, -400e-12, 300e-12])
def test_a_search_near_an_estimate_finds_what_the_full_search_finds(estimate):
    full = _Threshold(-37.3e-12)
    expected = constraints.search(full, 1e-9, -1e-9, "toy")
    near = _Threshold(-37.3e-12)
    found = constraints.search_task(near, 1e-9, -1e-9, SimpleNamespace(estimate=estimate, unseen=False, label="toy"))
    assert abs(found.value - expected.value) <= constraints.RESOLUTION
    assert found.value > -37.3e-12 >= found.failing
    # the far passing end runs first, for the reference delay
    assert near.offsets[0] == 1e-9
    if abs(estimate + 37.3e-12) < 4e-12:
        assert len(near.offsets) < len(full.offsets)


def test_a_search_near_an_estimate_fails_when_the_far_end_fails():
    with pytest.raises(constraints.SearchError, match="passing end"):
        constraints.search_task(_Threshold(2e-9), 1e-9, -1e-9, SimpleNamespace(estimate=0.0, unseen=True, label="toy"))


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

def test_every_grid_cell_is_checked_at_its_centre():
    rows = columns = constraints.start_positions()
    assert rows == (0, 24, 48, 72)
    cells = constraints.grid_cells(rows, (0, 24, 36, 72))
    assert len(cells) == 3 * 3
    assert all(low < row < high and left < column < right for (low, high), (left, right), (row, column) in cells)
    # the last interval of both axes
    assert ((48, 72), (36, 72), (60, 54)) in cells
    # the first cell of the rows against the second of the columns
    assert ((0, 24), (24, 36), (12, 30)) in cells


def test_the_centre_of_an_interval_by_hand():
    assert constraints.centre(0, 24) == 12 and constraints.centre(24, 36) == 30
    # two equally near: the coarser level, whichever is lower
    assert constraints.centre(36, 39) == 38 and constraints.centre(37, 40) == 38
    # the lower of two on one level
    assert constraints.centre(1, 4) == 2 and constraints.centre(5, 8) == 6
    with pytest.raises(ValueError, match="no centre"):
        constraints.centre(4, 5)


def test_a_missed_cell_is_split_only_where_both_halves_keep_a_centre():
    rows, columns = (0, 24, 48, 72), (0, 3, 72)
    # wide in both axes
    assert constraints.split(rows, columns, [((24, 48), (3, 72), (36, 38))]) == ((0, 24, 36, 48, 72), (0, 3, 38, 72))
    # three search slews wide in the columns: the rows alone are split
    assert constraints.split(rows, columns, [((0, 24), (0, 3), (12, 2))]) == ((0, 12, 24, 48, 72), (0, 3, 72))
    # just past the limit in both axes, then just at it
    assert constraints.split((0, 3), (0, 3), [((0, 3), (0, 3), (2, 2))]) == ((0, 3), (0, 3))
    assert constraints.split((0, 4), (0, 4), [((0, 4), (0, 4), (2, 2))]) == ((0, 2, 4), (0, 2, 4))


def test_search_slews_by_hand():
    found = constraints.search_slews((10e-12, 160e-12, 2560e-12), parts=4)
    assert found == pytest.approx((10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12, 640e-12, 1280e-12, 2560e-12))
    assert found[0::4] == (10e-12, 160e-12, 2560e-12)
    assert len(constraints.search_slews(np.geomspace(18.6e-12, 2507.4e-12, 10))) == 9 * constraints.PARTS + 1
    for garbled in ((10e-12,), (40e-12, 10e-12), (0.0, 10e-12)):
        with pytest.raises(sequential.SequentialError, match="not positive and rising"):
            constraints.search_slews(garbled)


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
    slews: tuple = constraints.search_slews(np.geomspace(18.6e-12, 2507.4e-12, 10))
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
    assert len(table.unseen) == 9
    assert all(row["ratio"] < 1e-6 for row in table.unseen)


def _bent(task):
    return 100e-12 * math.sqrt(task.pin_slew / 1e-9) + (task.kind == constraints.HOLD) * 1e-12


def test_a_bent_table_gains_the_centres_where_it_missed():
    found = constraints.search_tables(_Plan(_Corner()), _run_with(_bent), rounds=1)
    first = found.rounds[0]
    assert first["missed"]
    # the second round's index holds the centres of the first round's misses in both axes
    for kind, points in first["missed"].items():
        rows, columns = found.rounds[1]["indices"][kind]
        assert all(row in rows and column in columns for row, column in points)
    assert found.rounds[1]["searches"] > 0
    # every cell of the last round's tables was checked
    for (kind, _), table in found.tables.items():
        rows, columns = found.rounds[-1]["indices"][kind]
        assert len(table.unseen) == (len(rows) - 1) * (len(columns) - 1)


def test_a_bent_table_holds_once_its_rows_are_fine_enough():
    found = constraints.search_tables(_Plan(_Corner()), _run_with(_bent))
    assert found.error is None
    assert all(row["ratio"] <= 1 for table in found.tables.values() for row in table.unseen)
    assert not found.rounds[-1]["missed"]


def test_a_table_that_cannot_be_split_further_keeps_its_miss():
    # a step inside the first interval of the rows that no centre can reach
    def step(task):
        return 0.0 if task.pin_slew <= 18.7e-12 else 50e-12
    found = constraints.search_tables(_Plan(_Corner()), _run_with(step))
    assert found.error is None
    last = found.rounds[-1]
    assert last["missed"] and len(found.rounds) < constraints.ROUNDS + 1
    rows, _ = last["indices"][constraints.SETUP]
    assert rows[:2] == [0, 3]


def test_points_between_the_last_round_s_points_are_searched_near_their_value():
    seen = []

    def run(tasks):
        seen.extend(tasks)
        return [ConstraintResult(task, value=_bent(task)) for task in tasks]
    found = constraints.search_tables(_Plan(_Corner()), run, rounds=1)
    first = found.rounds[0]["searches"]
    assert all(task.estimate is None for task in seen[:first] if not task.unseen)
    assert all(task.estimate is not None for task in seen if task.unseen)
    later = [task for task in seen[first:] if not task.unseen]
    assert later and all(task.estimate is not None for task in later)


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


# the runs of one search

class _Ramp:
    """A straight edge of a given duration, as a driver edge shows itself to the benches."""

    def __init__(self, direction, duration):
        self.direction, self.duration = direction, duration

    def pwl(self, start, vdd):
        levels = [0.0, vdd] if self.direction == "rise" else [vdd, 0.0]
        return [start, start + self.duration], levels

    def middle(self, start, fraction=0.5):
        return start + fraction * self.duration


class _Header:
    def input_fraction(self, edge):
        return 0.5


class _Bench:
    def __init__(self):
        self.keys = []
        self.cache = self

    def key(self, lines):
        self.keys.append(tuple(lines))
        return len(self.keys)

    def get(self, key):
        return {"delay": 100e-12, "slew": 20e-12, "charge": 0.0, "reached": True}


def _edges(duration):
    return {direction: {10e-12: _Ramp(direction, duration), 20e-12: _Ramp(direction, 40e-12)}
            for direction in ("rise", "fall")}


def _constraint(kind, edge, duration=1e-9):
    corner = SimpleNamespace(name="toy", vdd=1.2)
    return constraints.ConstraintTask(corner, "toy", [], ["CLK", "D", "RESET_B"], ["Q", "Q_N"], kind, "D", "CLK",
                                      edge, 10e-12, 20e-12, 2e-15, _edges(duration), _Header(),
                                      sequential.Roles("CLK", "RESET_B", 0, "D", "IQ", "IQN"),
                                      sequential.read_preamble(), "Q")


def _sources(lines):
    found = {}
    for line in lines:
        if line.startswith("alter @v"):
            name = line.split("@")[1].split("[")[0]
            numbers = [float(word) for word in line.split("[", 2)[2].strip(" ]").split()]
            found[name] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return found


def _last_middle(times, volts, vdd=1.2):
    crossing = [index for index in range(len(volts) - 1) if (volts[index] - vdd / 2) * (volts[index + 1] - vdd / 2) < 0]
    index = crossing[-1]
    return times[index] + (vdd / 2 - volts[index]) * (times[index + 1] - times[index]) / (volts[index + 1] - volts[index])


@pytest.mark.parametrize("kind, edge, offset, first, last, captured", [
    (constraints.SETUP, "rise", 150e-12, 0.0, 1.2, 1),
    (constraints.SETUP, "fall", -40e-12, 1.2, 0.0, 0),
    (constraints.HOLD, "rise", -200e-12, 1.2, 1.2, 0),
    (constraints.HOLD, "fall", 60e-12, 0.0, 0.0, 1),
])
def test_the_data_edge_lies_at_its_signed_offset_from_the_clock(kind, edge, offset, first, last, captured):
    task = _constraint(kind, edge)
    runs = constraints.Runs(_Bench(), task)
    lines, stop, clock_time = runs.commands(offset)
    sources = _sources(lines)
    data_times, data_volts = sources["vd"]
    clock_times, clock_volts = sources["vclk"]
    assert _last_middle(clock_times, clock_volts) == pytest.approx(clock_time)
    # setup: the data settles `offset` before the clock; hold: it leaves `offset` after it
    expected = clock_time - offset if kind == constraints.SETUP else clock_time + offset
    assert _last_middle(data_times, data_volts) == pytest.approx(expected)
    assert (data_volts[0], data_volts[-1]) == (first, last)
    # the preamble loads the opposite of the captured value
    assert task.captured == captured and first == (1 - captured) * 1.2
    assert stop > max(data_times[-1], clock_times[-1])


# the flop's arcs

def test_the_arcs_of_both_outputs_and_their_senses():
    roles = sequential.Roles("CLK", "RESET_B", 0, "D", "IQ", "IQN")
    inputs = ["CLK", "D", "RESET_B"]
    q = {(arc.kind, arc.level): arc for arc in sequential.flop_arcs(roles, inputs, "Q", "IQ")}
    q_n = {(arc.kind, arc.level): arc for arc in sequential.flop_arcs(roles, inputs, "Q_N", "IQN")}
    assert dict(q[("rising_edge", 1)].side) == {"D": 1, "RESET_B": 1}
    assert dict(q_n[("rising_edge", 0)].side) == {"D": 1, "RESET_B": 1}
    assert q[("clear", 0)].sense == "positive_unate" and q[("clear", 0)].input_edges == ("fall",)
    assert q_n[("preset", 1)].sense == "negative_unate" and q_n[("preset", 1)].input_edges == ("fall",)
    assert q[("rising_edge", 1)].output_edge("rise") == "rise"
    assert q_n[("rising_edge", 0)].output_edge("rise") == "fall"
    # the clear is timed from every level of the clock and the data
    clears = [dict(arc.side) for arc in sequential.flop_arcs(roles, inputs, "Q", "IQ") if arc.kind == "clear"]
    assert sorted(tuple(side.items()) for side in clears) == [
        (("CLK", 0), ("D", 0)), (("CLK", 0), ("D", 1)), (("CLK", 1), ("D", 0)), (("CLK", 1), ("D", 1))]


def test_a_clear_run_with_the_clock_high_keeps_the_clock_high_after_loading():
    roles = sequential.Roles("CLK", "RESET_B", 0, "D", "IQ", "IQN")
    preamble = sequential.read_preamble()
    high = sequential.preamble_points(roles, preamble, 1.2, 1, 0, clock_level=1)
    low = sequential.preamble_points(roles, preamble, 1.2, 1, 0)
    assert high["CLK"][-1] == (preamble.clock + preamble.edge, 1.2)
    assert low["CLK"][-1] == (preamble.clock_fall + preamble.edge, 0.0)
    # the data moves after the loading edge in both
    assert high["D"] == low["D"] and high["D"][-1] == (preamble.data + preamble.edge, 0.0)
    with pytest.raises(sequential.SequentialError, match="neither 0 nor 1"):
        sequential.preamble_points(roles, preamble, 1.2, 1, 0, clock_level=2)


def test_q_and_q_n_of_one_run_keep_their_own_cache_keys():
    from isochron.arcs import cellrun
    roles = sequential.Roles("CLK", "RESET_B", 0, "D", "IQ", "IQN")
    corner = SimpleNamespace(name="toy", vdd=1.2)
    keys = []
    for output, level in (("Q", 1), ("Q_N", 0)):
        bench = _Bench()
        task = cellrun.ArcTask(corner, "toy", [], ["CLK", "D", "RESET_B"], ["Q", "Q_N"], "CLK", output,
                               (("D", 1), ("RESET_B", 1)), "non_unate", "rise", (10e-12,), (2e-15,),
                               {10e-12: _Ramp("rise", 30e-12)}, [], (0, 0), _Header(), "rising_edge", level,
                               roles=roles, preamble=sequential.read_preamble())
        found, hit = cellrun._point(bench, task, task.edges[10e-12], 2e-15, 200e-12, 20e-12, whole_edge=False)
        assert hit
        keys.append(bench.keys[-1])
    # one stimulus, two measurements
    assert keys[0][:-1] == keys[1][:-1]
    assert keys[0] != keys[1]


# the flop's groups in the model

def _flop_pins():
    from isochron.liberty.writer import Pin, Timing
    outputs = {"Q": [Timing("CLK", "non_unate", timing_type="rising_edge"),
                     Timing("RESET_B", "positive_unate", timing_type="clear")],
               "Q_N": [Timing("CLK", "non_unate", timing_type="rising_edge"),
                       Timing("RESET_B", "negative_unate", timing_type="preset")]}
    pins = [Pin(name, "output", timings=timings) for name, timings in outputs.items()]
    return pins + [Pin(name, "input") for name in ("CLK", "D", "RESET_B")]


def _table(kind, edge, ratio, slews=(0.1e-9, 1e-9)):
    return constraints.ConstraintTable(kind, edge, slews, slews, [[10e-12, 20e-12], [30e-12, 45e-12]],
                                       [{"ratio": ratio, "table": f"toy/{kind}/{edge}"}])


def test_a_constraint_group_that_missed_is_left_out_on_its_own():
    from isochron.arcs.model import flop_parts
    from isochron.kit import find_kit
    tables = {(constraints.SETUP, "rise"): _table(constraints.SETUP, "rise", 0.99),
              (constraints.SETUP, "fall"): _table(constraints.SETUP, "fall", 0.5),
              (constraints.HOLD, "rise"): _table(constraints.HOLD, "rise", 0.2),
              (constraints.HOLD, "fall"): _table(constraints.HOLD, "fall", 1.01)}
    pins = _flop_pins()
    state, rows = flop_parts(find_kit(), "sg13g2_dfrbp_1", pins, tables)
    written = {row["kind"]: row for row in rows}
    assert written[constraints.SETUP]["written"] and not written[constraints.HOLD]["written"]
    assert written[constraints.HOLD]["missed"]["ratio"] == 1.01
    data = next(pin for pin in pins if pin.name == "D")
    assert [timing.timing_type for timing in data.timings] == [constraints.SETUP]
    assert next(pin for pin in pins if pin.name == "CLK").clock
    assert data.nextstate_type == "data" and state.kind == "ff"


def test_a_group_left_out_at_another_corner_is_left_out_here():
    from isochron.arcs.model import flop_parts
    from isochron.kit import find_kit
    tables = {(kind, edge): _table(kind, edge, 0.5) for kind in constraints.KINDS for edge in ("rise", "fall")}
    key = "isochron:arc:sg13g2_dfrbp_1/nokit_corner/CLK->D/hold_rising"
    pins = _flop_pins()
    _, rows = flop_parts(find_kit(), "sg13g2_dfrbp_1", pins, tables,
                         {("sg13g2_dfrbp_1", "CLK", "D", constraints.HOLD): key})
    hold = next(row for row in rows if row["kind"] == constraints.HOLD)
    assert not hold["written"] and hold["left_out_by"] == key and hold["missed"] is None


def test_rise_and_fall_tables_of_one_group_on_different_indices_fail():
    from isochron.arcs.model import SequentialModelError, flop_parts
    from isochron.kit import find_kit
    tables = {(kind, edge): _table(kind, edge, 0.5) for kind in constraints.KINDS for edge in ("rise", "fall")}
    tables[(constraints.SETUP, "fall")] = _table(constraints.SETUP, "fall", 0.5, (0.1e-9, 2e-9))
    with pytest.raises(SequentialModelError, match="different indices"):
        flop_parts(find_kit(), "sg13g2_dfrbp_1", _flop_pins(), tables)


def test_delay_groups_unlike_the_kit_fail():
    from isochron.arcs.model import SequentialModelError, flop_parts
    from isochron.kit import find_kit
    pins = _flop_pins()
    pins[0].timings[1].sense = "negative_unate"
    with pytest.raises(SequentialModelError, match="differ from the kit"):
        flop_parts(find_kit(), "sg13g2_dfrbp_1", pins, {})


def test_a_delay_group_left_out_is_not_asked_of_the_kit_comparison():
    from isochron.arcs.model import flop_parts
    from isochron.kit import find_kit
    tables = {(kind, edge): _table(kind, edge, 0.5) for kind in constraints.KINDS for edge in ("rise", "fall")}
    pins = _flop_pins()
    del pins[0].timings[1]
    _, rows = flop_parts(find_kit(), "sg13g2_dfrbp_1", pins, tables, omitted=[("Q", "RESET_B", "clear")])
    assert all(row["written"] for row in rows)
