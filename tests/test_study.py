import pytest

from isochron.paths.library import PathError
from isochron.paths.study import (FANOUT1_BOUND, choose, choose_ends, code_problems, fanout1_misses, markdown,
                                  worst_by_path)
from isochron.paths.gate import PathFigure

PF = 1e-15
KEY = ("sg13g2_inv_1", "A", "rise")


def rows(worst, fanout1, bench=0.5, maximum=None, minimum=None, values=(2.5, 2.4, 2.6)):
    """One candidate at one corner: its best-estimate figures, its max and min analysis figures and its
    (value, bottom, top) in fF."""
    value, bottom, top = values
    maximum = maximum or {"fanout1": 0.01, "fanout4": 0.01}
    minimum = minimum or {"fanout1": -0.01, "fanout4": -0.01}
    return {"paths": {"point": {"fanout1": fanout1, "fanout4": worst, "load": 0.01}, "max": maximum, "min": minimum,
                      "max_size": dict(maximum), "min_size": dict(minimum)},
            "bench": bench, "values": {"value": {KEY: value * PF}, "bottom": {KEY: bottom * PF}, "top": {KEY: top * PF}}}


def studies(first, second):
    """Two corners, two candidates: a and b, given as {label: (worst, fanout-1)} per corner."""
    return {"tt": {label: rows(*values) for label, values in first.items()},
            "ff": {label: rows(*values) for label, values in second.items()}}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_worst_over_every_corner_wins_in_either_order(order):
    # a is better at tt and worse at ff; over both corners its worst is 0.06 against b's 0.05.
    values = {"a": ((0.02, 0.01), (0.06, 0.02)), "b": ((0.05, 0.02), (0.03, 0.02))}
    first = {label: values[label][0] for label in order}
    second = {label: values[label][1] for label in order}
    chosen, table = choose(studies(first, second), ["tt", "ff"])
    assert chosen == "b"
    assert [row["definition"] for row in table] == ["b", "a"]


def test_fanout1_bound_keeps_only_those_that_meet_it():
    chosen, _ = choose(studies({"a": (0.02, 0.031), "b": (0.04, 0.02)}, {"a": (0.02, 0.01), "b": (0.04, 0.02)}))
    assert chosen == "b"


def test_without_a_kept_candidate_the_least_worst_wins_and_its_misses_are_named():
    found = studies({"a": (0.05, 0.045), "b": (0.06, 0.04)}, {"a": (0.05, 0.02), "b": (0.06, 0.02)})
    chosen, _ = choose(found)
    assert chosen == "a"
    assert fanout1_misses(found, "a") == {"tt": 0.045}
    assert FANOUT1_BOUND == 0.03


def test_a_path_past_the_gate_is_never_chosen():
    chosen, _ = choose(studies({"a": (0.101, 0.01)}, {"a": (0.02, 0.01)}))
    assert chosen is None


def test_a_corner_missing_from_the_results_fails():
    with pytest.raises(PathError, match="holds no results of ss"):
        choose(studies({"a": (0.02, 0.01)}, {"a": (0.02, 0.01)}), ["tt", "ss", "ff"])


# The ends of the range

def candidates(spec, order):
    """One corner of candidates {label: (max analysis fanout-4, min analysis fanout-1, bottom, top)}, and the
    written value w at 2.5 fF, whose own range misses the allowance in both analyses."""
    found = {"w": rows(0.02, 0.01, maximum={"fanout1": 0.01, "fanout4": -0.06},
                       minimum={"fanout1": 0.05, "fanout4": -0.01}, values=(2.5, 2.45, 2.55))}
    for label in order:
        maximum, minimum, bottom, top = spec[label]
        found[label] = rows(0.02, 0.01, maximum={"fanout1": 0.01, "fanout4": maximum},
                            minimum={"fanout1": minimum, "fanout4": -0.01}, values=(2.5, bottom, top))
    return {"tt": found}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_top_is_the_least_values_that_keep_max_analysis_long_in_either_order(order):
    # Both keep max analysis within 2 % short; b has the smaller top.
    spec = {"a": (-0.01, 0.01, 2.4, 3.1), "b": (-0.015, 0.01, 2.4, 2.9)}
    ends, tables = choose_ends(candidates(spec, order), "w")
    assert ends["top"] == "b"
    assert [row["definition"] for row in tables["top"]] == ["w", "b", "a"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_bottom_is_the_greatest_values_that_keep_min_analysis_short_in_either_order(order):
    spec = {"a": (-0.05, 0.015, 2.2, 2.6), "b": (-0.05, 0.01, 2.0, 2.6)}
    ends, _ = choose_ends(candidates(spec, order), "w")
    assert ends["bottom"] == "a"


@pytest.mark.parametrize("short, kept", [(-0.019, True), (-0.021, False)])
def test_a_top_just_past_the_allowance_is_not_kept(short, kept):
    spec = {"a": (short, 0.01, 2.4, 2.7), "b": (-0.005, 0.01, 2.4, 3.5)}
    ends, _ = choose_ends(candidates(spec, ("a", "b")), "w")
    assert ends["top"] == ("a" if kept else "b")


@pytest.mark.parametrize("long, kept", [(0.019, True), (0.021, False)])
def test_a_bottom_just_past_the_allowance_is_not_kept(long, kept):
    spec = {"a": (-0.05, long, 2.3, 2.6), "b": (-0.05, 0.005, 2.0, 2.6)}
    ends, _ = choose_ends(candidates(spec, ("a", "b")), "w")
    assert ends["bottom"] == ("a" if kept else "b")


def test_an_end_on_the_wrong_side_of_the_written_value_is_not_kept():
    # a's top lies below the written 2.5 fF, so it cannot bound it, whatever its paths read.
    spec = {"a": (-0.01, 0.01, 2.4, 2.49), "b": (-0.01, 0.01, 2.4, 2.9)}
    ends, _ = choose_ends(candidates(spec, ("a", "b")), "w")
    assert ends["top"] == "b"


def test_without_a_top_that_meets_the_allowance_the_least_short_is_taken():
    spec = {"a": (-0.04, 0.01, 2.4, 2.9), "b": (-0.03, 0.01, 2.4, 3.2)}
    ends, tables = choose_ends(candidates(spec, ("a", "b")), "w")
    assert ends["top"] == "b"
    assert not any(row["meets"] for row in tables["top"] if row["definition"] in "ab")


def test_worst_by_path_takes_the_shortest_max_and_the_longest_min_start():
    found = [PathFigure("fanout4", "max", "rise", 0.97, 1.0), PathFigure("fanout4", "max", "fall", 0.95, 1.0),
             PathFigure("fanout4", "min", "rise", 1.01, 1.0), PathFigure("fanout4", "min", "fall", 1.03, 1.0)]
    for order in (found, found[::-1]):
        worst = worst_by_path(order)
        assert worst["max"]["fanout4"] == pytest.approx(-0.05)
        assert worst["min"]["fanout4"] == pytest.approx(0.03)
        assert worst["point"]["fanout4"] == pytest.approx(-0.05)


def test_worst_by_path_keeps_the_largest_start_in_size_of_each_analysis():
    found = [PathFigure("chain", "min", "rise", 0.99, 1.0), PathFigure("chain", "min", "fall", 0.88, 1.0),
             PathFigure("chain", "max", "rise", 1.02, 1.0), PathFigure("chain", "max", "fall", 0.96, 1.0)]
    for order in (found, found[::-1]):
        worst = worst_by_path(order)
        assert worst["min"]["chain"] == pytest.approx(-0.01)
        assert worst["min_size"]["chain"] == pytest.approx(-0.12)
        assert worst["max_size"]["chain"] == pytest.approx(-0.04)


@pytest.mark.parametrize("short, kept", [(-0.099, True), (-0.101, False)])
def test_a_bottom_whose_other_start_is_past_the_gate_is_not_kept(short, kept):
    # a reads its longest start within the allowance, but its other start of the same path short of the gate.
    found = candidates({"a": (-0.05, 0.01, 2.3, 2.6), "b": (-0.05, 0.005, 2.0, 2.6)}, ("a", "b"))
    found["tt"]["a"]["paths"]["min_size"]["fanout4"] = short
    ends, _ = choose_ends(found, "w")
    assert ends["bottom"] == ("a" if kept else "b")


def test_a_choice_other_than_the_code_is_a_problem():
    from isochron.arcs.chosen import choice
    found = choice("tt_1p20V_25C")
    assert code_problems("tt_1p20V_25C", found.written.label, {"bottom": found.bottom.label,
                                                               "top": found.top.label}) == []
    problems = code_problems("tt_1p20V_25C", found.written.label, {"bottom": found.top.label,
                                                                   "top": found.top.label})
    assert len(problems) == 1 and "range bottom" in problems[0] and "tt_1p20V_25C" in problems[0]


def test_a_corner_that_the_code_does_not_hold_is_a_problem():
    assert code_problems("nocorner", "a", {"bottom": "a", "top": "a"}) == ["the code holds no definitions for nocorner"]


def test_the_report_gives_each_corner_its_own_choice():
    found = studies({"a": (0.02, 0.01), "b": (0.05, 0.02)}, {"a": (0.06, 0.01), "b": (0.03, 0.02)})
    results = {}
    for corner in ("tt", "ff"):
        single = {corner: found[corner]}
        chosen, table = choose(single)
        ends, tables = choose_ends(single, chosen)
        results[corner] = (single, table, chosen, tables, ends)
    text = markdown(results, "a test")
    assert "| tt | a | " in text and "| ff | b | " in text
    assert "## tt" in text and "## ff" in text
