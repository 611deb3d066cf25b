import numpy as np
import pytest

from isochron.arcs.groups import (GroupError, State, check_when, greatest, greatest_direct, merge, timing_groups,
                                  unseen_checks)
from isochron.arcs.logic import Function
from isochron.arcs.tables import Grid

GRID = Grid((1e-11, 1e-10), (1e-15, 1e-14))
PS = 1e-12


def tables(delay, transition=None):
    delay = np.asarray(delay, dtype=float)
    transition = delay / 2 if transition is None else np.asarray(transition, dtype=float)
    return {"cell_rise": delay.tolist(), "rise_transition": transition.tolist(),
            "cell_fall": (delay * 1.5).tolist(), "fall_transition": (transition * 1.5).tolist()}


def state(levels, delay, transition=None, sense="negative_unate"):
    return State(tuple(zip(("S", "T"), levels)), sense, tables(delay, transition))


BASE = np.array([[100.0, 200.0], [300.0, 400.0]]) * PS


# merge rule

def test_states_0p9_percent_apart_merge_into_one_cube():
    groups = merge([state((0, 1), BASE), state((1, 1), BASE * 1.009)])

    assert [group.when for group in groups] == ["T"]
    assert len(groups[0].states) == 2


def test_states_1p1_percent_apart_keep_their_own_groups():
    groups = merge([state((0, 1), BASE), state((1, 1), BASE * 1.011)])

    assert [group.when for group in groups] == ["!S&T", "S&T"]


def test_a_difference_in_one_transition_point_keeps_states_apart():
    slow = BASE / 2
    slow[1, 0] *= 1.02
    groups = merge([state((0, 1), BASE), state((1, 1), BASE, slow)])

    assert len(groups) == 2


def flat_state(levels, value):
    table = np.full((2, 2), value).tolist()
    return State(tuple(zip(("S", "T"), levels)), "negative_unate",
                 {name: table for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")})


def test_half_picosecond_floor_merges_small_values():
    assert len(merge([flat_state((0, 1), 10 * PS), flat_state((1, 1), 10.49 * PS)])) == 1
    assert len(merge([flat_state((0, 1), 10 * PS), flat_state((1, 1), 10.51 * PS)])) == 2


def test_a_cube_is_not_taken_over_a_state_that_does_not_sensitise():
    # S=1 T=0 is missing, so neither S nor !T may be a cube; S=0 covers two listed states
    groups = merge([state((0, 0), BASE), state((0, 1), BASE), state((1, 1), BASE)])

    assert [group.when for group in groups] == ["!S", "S&T"]


def test_states_of_two_senses_are_refused_in_one_merge():
    with pytest.raises(GroupError, match="senses"):
        merge([state((0, 1), BASE), state((1, 1), BASE, sense="positive_unate")])


# defaults that bound their states

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_takes_the_greatest_delay_and_on_its_own_the_greatest_transition(order):
    # The second state is later at the first column, but the first state has the slower transition there.
    first = state((0, 1), [[100 * PS, 300 * PS], [500 * PS, 700 * PS]], [[4 * PS, 3 * PS], [8 * PS, 7 * PS]])
    second = state((1, 1), [[200 * PS, 250 * PS], [600 * PS, 650 * PS]], [[2 * PS, 2.5 * PS], [6 * PS, 6.5 * PS]])
    states = [(first, second)[index] for index in order]

    delay, transition = greatest(states, "rise")

    np.testing.assert_array_equal(delay, [[200 * PS, 300 * PS], [600 * PS, 700 * PS]])
    np.testing.assert_array_equal(transition, [[4 * PS, 3 * PS], [8 * PS, 7 * PS]])


def test_a_default_with_a_missing_state_table_fails():
    whole = state((0, 1), BASE)
    part = state((1, 1), BASE)
    del part.tables["rise_transition"]

    with pytest.raises(GroupError, match=r"\[S=1 T=1\] has no rise_transition"):
        greatest([whole, part], "rise")


def test_non_unate_default_joins_output_edges_of_both_senses():
    positive = state((0, 1), BASE, sense="positive_unate")
    negative = state((1, 1), BASE * 1.2)
    written = timing_groups([positive, negative])

    assert [(group.kind, group.sense, group.when) for group in written] == [
        ("when", "positive_unate", "!S&T"), ("when", "negative_unate", "S&T"), ("default", "non_unate", None)]
    np.testing.assert_array_equal(written[-1].tables["cell_rise"], BASE * 1.2)


def test_one_state_is_written_without_when_or_default():
    written = timing_groups([state((0, 1), BASE)])

    assert [(group.kind, group.when) for group in written] == [("single", None)]


# when strings against the function

A221OI = Function.parse("!((A1&A2)|(B1&B2)|C1)")
INPUTS = ["A1", "A2", "B1", "B2", "C1"]


def test_a_when_that_sensitises_every_state_it_allows_passes():
    assert check_when(A221OI, INPUTS, "A1", "A2&!B1&!B2&!C1", "negative_unate", "a221oi") == 1
    assert check_when(A221OI, INPUTS, "A1", "A2&!B1&!C1", "negative_unate", "a221oi") == 2


def test_a_when_that_allows_a_state_without_sensitisation_fails():
    with pytest.raises(GroupError, match="does not move the output"):
        check_when(A221OI, INPUTS, "A1", "A2&!C1", "negative_unate", "a221oi")


def test_a_when_with_the_wrong_sense_fails():
    xnor = Function.parse("!(A^B)")
    assert check_when(xnor, ["A", "B"], "A", "B", "positive_unate", "xnor") == 1
    with pytest.raises(GroupError, match="positive_unate, not negative_unate"):
        check_when(xnor, ["A", "B"], "A", "B", "negative_unate", "xnor")


@pytest.mark.parametrize("when, words", [("A2&!A2", "allows no state"), ("A2&Q", "not side pins"),
                                         ("A2&(B1", "missing")])
def test_empty_foreign_or_garbled_when_fails(when, words):
    with pytest.raises(GroupError, match=words):
        check_when(A221OI, INPUTS, "A1", when, "negative_unate", "a221oi")


# unseen points of a group

def with_unseen(found, points):
    found.unseen = {"rise": points, "fall": [(s, c, d * 1.5, t * 1.5) for s, c, d, t in points]}
    return found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_check_uses_the_greatest_of_the_states_at_each_point(order):
    flat = np.full((2, 2), 100 * PS)
    early = with_unseen(state((0, 1), flat), [(5e-11, 5e-15, 100 * PS, 70 * PS)])
    late = with_unseen(state((1, 1), flat), [(5e-11, 5e-15, 120 * PS, 60 * PS)])
    states = [(early, late)[index] for index in order]

    assert greatest_direct(states, "rise", "toy") == [(5e-11, 5e-15, 120 * PS, 70 * PS)]
    written = timing_groups(states)[-1]
    rows = {row["table"].split("/")[-1]: row for row in unseen_checks("toy", GRID, written, "toy")}
    # 100 ps in the table against 120 ps direct is past 5 %
    assert rows["cell_rise"]["direct"] == pytest.approx(120 * PS, rel=0, abs=0)
    assert rows["cell_rise"]["ratio"] > 1
    assert rows["rise_transition"]["direct"] == pytest.approx(70 * PS, rel=0, abs=0)


# Two states whose delays cross halfway along the slew index of one grid cell. Their greatest has a
# kink there, which bilinear lookup of the greatest table cuts off by the crossing's depth.
# The bound is 5 % of the direct value 200 ps - depth, so its edge is at a depth of 10 / 1.05 ps.
@pytest.mark.parametrize("depth, passes", [(9.50 * PS, True), (9.55 * PS, False)])
def test_a_kink_inside_a_grid_cell_is_judged_against_the_bound(depth, passes):
    grid = Grid((1e-11, 1e-10), (1e-15, 1e-14))
    rising = np.array([[100 * PS, 100 * PS], [200 * PS, 200 * PS]])
    falling = np.array([[200 * PS, 200 * PS], [100 * PS, 100 * PS]])
    middle = 5.5e-11
    # At the middle both tables read 150 ps, so the greatest table reads 200 ps there by bilinear
    # lookup, and a direct value of 200 ps less the depth is what the states give at the crossing.
    direct = 200 * PS - depth
    states = [with_unseen(state((0, 1), rising, rising / 2), [(middle, 5e-15, direct, direct / 2)]),
              with_unseen(state((1, 1), falling, falling / 2), [(middle, 5e-15, direct - 1 * PS, direct / 2)])]

    written = timing_groups(states)[-1]
    rows = {row["table"].split("/")[-1]: row for row in unseen_checks("toy", grid, written, "toy")}

    assert written.kind == "default"
    assert written.tables["cell_rise"] == [[200 * PS, 200 * PS], [200 * PS, 200 * PS]]
    # 5 % of about 190 ps is well over the 2 ps floor
    assert rows["cell_rise"]["ratio"] == pytest.approx(depth / (0.05 * direct))
    assert (rows["cell_rise"]["ratio"] <= 1) is passes


def test_states_checked_at_different_points_fail():
    one = with_unseen(state((0, 1), BASE), [(5e-11, 5e-15, 1e-10, 5e-11)])
    two = with_unseen(state((1, 1), BASE), [(5e-11, 6e-15, 1e-10, 5e-11)])
    with pytest.raises(GroupError, match="different unseen points"):
        greatest_direct([one, two], "rise", "toy")


# a flop's clear, timed from every level of its clock and data

def fall_state(levels, delay, sense="positive_unate"):
    delay = np.asarray(delay, dtype=float)
    side = tuple(zip(("CLK", "D"), levels))
    return State(side, sense, {"cell_fall": delay.tolist(), "fall_transition": (delay / 3).tolist()})


def test_a_clear_whose_clock_levels_differ_gets_a_when_group_each_and_a_default():
    from isochron.arcs.groups import flop_groups
    states = [fall_state((0, 0), BASE), fall_state((0, 1), BASE * 1.004),
              fall_state((1, 0), BASE * 1.15), fall_state((1, 1), BASE * 1.152)]
    written = flop_groups(states, "clear")
    assert [(group.kind, group.when) for group in written] == [
        ("sequential", "!CLK"), ("sequential", "CLK"), ("sequential_default", None)]
    assert all(group.timing_type == "clear" and group.arc_class == "flip-flop" for group in written)
    # each group takes the greatest of its states; the default the greatest of all, in either order
    assert np.ravel(written[0].tables["cell_fall"]).tolist() == pytest.approx((BASE * 1.004).ravel().tolist())
    assert np.ravel(written[2].tables["cell_fall"]).tolist() == pytest.approx((BASE * 1.152).ravel().tolist())
    swapped = flop_groups([states[3], states[2], states[1], states[0]], "clear")
    assert np.ravel(swapped[-1].tables["cell_fall"]).tolist() == pytest.approx((BASE * 1.152).ravel().tolist())


def test_a_clear_whose_states_agree_is_one_group():
    from isochron.arcs.groups import flop_groups
    written = flop_groups([fall_state(levels, BASE) for levels in ((0, 0), (0, 1), (1, 0), (1, 1))], "clear")
    assert [(group.kind, group.when) for group in written] == [("sequential", None)]


def test_clock_to_output_states_keep_one_group_with_an_edge_each():
    from isochron.arcs.groups import flop_groups
    rise = State((("D", 1),), "non_unate", {"cell_rise": BASE.tolist(), "rise_transition": BASE.tolist()})
    fall = State((("D", 0),), "non_unate", {"cell_fall": BASE.tolist(), "fall_transition": BASE.tolist()})
    written = flop_groups([rise, fall], "rising_edge")
    assert len(written) == 1 and set(written[0].tables) == {"cell_rise", "rise_transition", "cell_fall",
                                                            "fall_transition"}
    # states that share one edge and differ in another fail
    with pytest.raises(GroupError, match="different output edges"):
        flop_groups([rise, State((("D", 0),), "non_unate", {**rise.tables, **fall.tables})], "rising_edge")


def test_a_flop_when_that_allows_a_state_outside_its_group_fails():
    from isochron.arcs.groups import Written
    from isochron.arcs.model import SequentialModelError, check_flop_when
    states = [fall_state((1, 0), BASE), fall_state((1, 1), BASE)]
    check_flop_when(Written("positive_unate", "CLK", {}, states, "sequential", None, "clear"), "toy RESET_B->Q")
    with pytest.raises(SequentialModelError, match=r"allows \[CLK=1 D=0\], where the group holds \[CLK=1 D=0; CLK=1 D=1\]"):
        check_flop_when(Written("positive_unate", "CLK&!D", {}, states, "sequential", None, "clear"), "toy")
    with pytest.raises(SequentialModelError, match="not side pins"):
        check_flop_when(Written("positive_unate", "CLK&Q", {}, states, "sequential", None, "clear"), "toy")
    with pytest.raises(SequentialModelError, match="when 'CLK&&'"):
        check_flop_when(Written("positive_unate", "CLK&&", {}, states, "sequential", None, "clear"), "toy")
