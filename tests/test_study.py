import pytest

from isochron.paths.library import PathError
from isochron.paths.study import FANOUT1_BOUND, choose, fanout1_misses


def rows(worst, fanout1, bench=0.5):
    return {"paths": {"fanout1": fanout1, "fanout4": worst, "load": 0.01}, "bench": bench}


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
