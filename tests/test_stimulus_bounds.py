import pytest

from isochron.stimulus.check import choose_shape, shape_worst, stimulus_misses, unlisted_misses


def row(chain, replay, single):
    return {"chain": chain, "replay": replay, "single": single}


@pytest.mark.parametrize("replay", [101.01, 98.99])
def test_replay_just_past_one_percent_misses(replay):
    assert len(stimulus_misses([row(100.0, replay, replay)])) == 1


@pytest.mark.parametrize("replay", [100.99, 99.01])
def test_replay_just_inside_one_percent_holds(replay):
    assert stimulus_misses([row(100.0, replay, replay)]) == []


@pytest.mark.parametrize("single", [101.01, 98.99])
def test_single_shape_just_past_one_percent_misses(single):
    assert len(stimulus_misses([row(100.0, 100.0, single)])) == 1


def test_only_the_stray_row_is_named():
    good, bad = row(100.0, 100.2, 100.1), row(100.0, 100.2, 102.0)

    assert stimulus_misses([good, bad]) == [bad]
    assert stimulus_misses([bad, good]) == [bad]


def test_missing_figure_fails():
    with pytest.raises(KeyError):
        stimulus_misses([{"chain": 100.0, "replay": 100.0}])


# Misses against the pending list

def corner_row(corner, single):
    return row(100.0, 100.0, single) | {"corner": corner}


def test_listed_corner_with_a_miss_passes():
    rows = [corner_row("ss_1p08V_150C", 98.68), corner_row("tt_1p20V_25C", 99.5)]
    assert unlisted_misses(rows, {"isochron:stimulus:ss_1p08V_150C"}) == []


def test_corner_with_a_miss_off_the_list_fails():
    problems = unlisted_misses([corner_row("ss_1p08V_150C", 98.68)], set())
    assert len(problems) == 1 and "does not stand in the pending list" in problems[0]


def test_listed_corner_without_a_miss_fails():
    problems = unlisted_misses([corner_row("tt_1p20V_25C", 99.5)], {"isochron:stimulus:tt_1p20V_25C"})
    assert len(problems) == 1 and "within 1 %" in problems[0]


# the shape given to signoff

def shaped(falling, rising, mean):
    return {"replay": 100.0, "shapes": {"falling": falling, "rising": rising, "mean": mean}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_shape_with_the_least_worst_row_is_chosen(order):
    # falling is worst at 1.5 %, rising at 1.2 %, mean at 0.8 %
    rows = [shaped(101.5, 99.0, 100.8), shaped(100.2, 101.2, 99.4)]

    assert choose_shape([rows[index] for index in order]) == "mean"
    assert shape_worst(rows, "rising") == pytest.approx(0.012)


def test_choosing_a_shape_needs_rows():
    with pytest.raises(ValueError):
        choose_shape([])
