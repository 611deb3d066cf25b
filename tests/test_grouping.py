import pytest

from isochron.arcs.groups import State
from isochron.arcs.grouping import (GroupingError, check_agreement, check_pin, grouping_text, merge_corners,
                                    read_grouping)

PS = 1e-12
SIDES = [(("B", 0), ("C", 0)), (("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1))]


def states(values):
    """One state a side, every table of one value; equal values merge and those 10 % apart do not."""
    return [State(side, "negative_unate", {"cell_rise": [[value * PS] * 3] * 3, "rise_transition": [[20 * PS] * 3] * 3})
            for side, value in zip(SIDES, values)]


# At the first corner C is free and B splits; at the second B is free and C splits.
FIRST = states([100, 100, 120, 120])
SECOND = states([100, 130, 100, 130])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_two_corners_give_the_common_finer_grouping_in_either_order(order):
    corners = dict(zip(order, (FIRST, SECOND)))
    found = merge_corners(corners)
    assert sorted(found) == [[side] for side in SIDES]
    alone = merge_corners({"a": FIRST})
    assert alone == [[SIDES[0], SIDES[1]], [SIDES[2], SIDES[3]]]


def test_states_that_agree_at_every_corner_merge():
    found = merge_corners({"a": states([100, 100, 100, 100]), "b": states([200, 200, 200, 200])})
    assert found == [SIDES]


def test_file_round_trip(tmp_path):
    path = tmp_path / "groups.toml"
    grouped = {("sg13g2_x", "Y", "A"): [[SIDES[0], SIDES[1]], [SIDES[2]], [SIDES[3]]]}
    path.write_text(grouping_text(grouped, "a test"))
    assert read_grouping(path) == grouped


def test_file_that_names_a_state_the_cell_lacks_fails(tmp_path):
    path = tmp_path / "groups.toml"
    path.write_text(grouping_text({("sg13g2_x", "Y", "A"): [[SIDES[0], SIDES[1]], [(("B", 1), ("D", 0))]]}, "t"))
    with pytest.raises(GroupingError, match=r"sg13g2_x A->Y: the grouping names \[B=1 D=0\]"):
        check_pin(read_grouping(path)[("sg13g2_x", "Y", "A")], FIRST, "sg13g2_x A->Y")


def test_file_that_leaves_a_state_out_fails():
    with pytest.raises(GroupingError, match=r"\[B=1 C=1\] is missing"):
        check_pin([[SIDES[0], SIDES[1]], [SIDES[2]]], FIRST, "x")


@pytest.mark.parametrize("old, new, words", [('"B=0 C=0 | B=0 C=1",', '"B=0 C=zero",', r"groups.toml:{}: 'C=zero'"),
                                             ('pin = "A"', 'pin = 3', r"groups.toml:{}: cell, output and pin"),
                                             ('groups = [', 'groupz = [', r"groups.toml:{}: a \[\[pin\]\] holds"),
                                             ('"B=0 C=0 | B=0 C=1",', '"B=0 C=0 | B=0 C=1"', "not valid TOML")])
def test_garbled_file_fails_with_its_line(tmp_path, old, new, words):
    path = tmp_path / "groups.toml"
    text = grouping_text({("sg13g2_x", "Y", "A"): [[SIDES[0], SIDES[1]], [SIDES[2]], [SIDES[3]]]}, "a test")
    assert old in text
    path.write_text(text.replace(old, new))
    # The line of the pin's [[pin]] header
    with pytest.raises(GroupingError, match=words.format(text.splitlines().index("[[pin]]") + 1)):
        read_grouping(path)


def test_stale_group_names_the_group_and_the_corner():
    with pytest.raises(GroupingError, match=r"sg13g2_x A->Y: at b the states of group \[B=0 C=0 \| B=0 C=1\] no longer"):
        check_agreement([[SIDES[0], SIDES[1]], [SIDES[2], SIDES[3]]], SECOND, "b", "sg13g2_x A->Y")
    check_agreement([[SIDES[0], SIDES[1]], [SIDES[2], SIDES[3]]], FIRST, "a", "sg13g2_x A->Y")
