import pytest

from isochron.wires.flow import Net
from isochron.wires.wireload import (MIN_NETS, SCORE_PREFIX, WIRE_LOAD_BOUND, WireLoadError, WireLoadFit,
                                     check_distinct, fanout_lengths, fit, judge, read_length, score, score_misses,
                                     score_problems, slope, unfitted, wire_load_group)


def nets(rows, port=False):
    return [Net(f"n{index}", fanout, port, fanout + 1, length) for index, (fanout, length) in enumerate(rows)]


# Medians 3, 7 and 10 at fanouts 1, 2 and 3, with 12, 16 and 12 nets. The least-squares slope through
# them is 3.5.
HAND = [(1, 7.0), (2, 11.0), (3, 12.0), (1, 2.0), (2, 4.0), (3, 8.0), (2, 9.0), (1, 3.0), (3, 10.0), (2, 5.0)] * 4


@pytest.mark.parametrize("rows", [HAND, HAND[::-1]])
def test_median_and_slope_by_hand(rows):
    lengths, counts, excluded = fanout_lengths(nets(rows))
    assert lengths == {1: 3.0, 2: 7.0, 3: 10.0}
    assert counts == {1: 12, 2: 16, 3: 12}
    assert excluded == {}
    assert slope(lengths) == pytest.approx(3.5)


@pytest.mark.parametrize("count, fitted", [(MIN_NETS - 1, False), (MIN_NETS, True)])
def test_fanout_is_fitted_from_ten_nets(count, fitted):
    assert MIN_NETS == 10
    result = fit(nets(HAND + [(4, 20.0 + index) for index in range(count)]))
    assert (4 in result.lengths) is fitted
    assert result.excluded == ({} if fitted else {4: count})
    if fitted:
        assert result.counts[4] == count


def test_left_out_fanout_keeps_its_placed_median():
    result = fit(nets(HAND + [(4, 20.0), (4, 30.0)]))
    assert sorted(result.lengths) == [1, 2, 3]
    assert result.excluded == {4: 2}
    assert result.medians == {1: 3.0, 2: 7.0, 3: 10.0, 4: 25.0}


# OpenSTA's reading of a table whose points all differ: linear between fitted fanouts, along the slope
# outside them
TABLE = {1: 3.0, 2: 7.0, 4: 18.0}


@pytest.mark.parametrize("fanout, length, how", [
    (1.5, 5.0, "between fanouts 1 and 2"),
    (3, 7.0 + 0.5 * 11.0, "between fanouts 2 and 4"),
    (2, 7.0, "fitted"),
    (6, 18.0 + 2 * 4.0, "past fanout 4, by the slope"),
    (0.5, 3.0 - 0.5 * 4.0, "below fanout 1, by the slope"),
])
def test_table_reading_by_hand(fanout, length, how):
    assert read_length(TABLE, 4.0, fanout) == (pytest.approx(length), how)


def test_reading_below_the_table_stops_at_zero():
    assert read_length({2: 1.0, 3: 9.0}, 8.0, 1) == (0.0, "below fanout 2, by the slope")


def test_unfitted_fanout_read_between_its_neighbours_by_hand():
    # Fanouts 1 and 4 hold 12 and 10 nets with medians 3 and 18 um, and fanout 2 has two nets of
    # 8 and 9 um. The table reads fanout 2 at 3 + (18 - 3) / 3 = 8 um.
    rows = [(1, 3.0)] * 12 + [(4, 18.0)] * 10 + [(2, 8.0), (2, 9.0)]
    model = fit(nets(rows))
    second = fit(nets(rows[:-1] + [(2, 10.0)]))
    assert unfitted(model, model, second) == {2: (2, pytest.approx(8.0), "between fanouts 1 and 4", [8.5, 9.0])}


def test_empty_table_cannot_be_read():
    with pytest.raises(WireLoadError, match="no fanout lengths"):
        read_length({}, 1.0, 2)


def test_port_nets_are_kept_apart():
    result = fit(nets(HAND) + nets([(2, 100.0), (2, 120.0), (5, 90.0)], port=True))
    assert result.lengths == {1: 3.0, 2: 7.0, 3: 10.0}
    assert result.port_lengths == {2: 110.0, 5: 90.0}
    assert result.port_counts == {2: 2, 5: 1}


def test_falling_length_has_no_slope():
    with pytest.raises(WireLoadError, match="does not grow with fanout"):
        slope({1: 9.0, 2: 6.0, 3: 5.0})


def test_one_fitted_fanout_has_no_slope():
    with pytest.raises(WireLoadError, match="two fitted fanouts"):
        slope({1: 3.0})


def test_equal_placements_fail():
    first = nets(HAND)
    with pytest.raises(WireLoadError, match="same half-perimeter"):
        check_distinct(first, list(first))


def test_placements_with_one_length_apart_pass():
    first = nets(HAND)
    second = first[:-1] + [Net(first[-1].name, first[-1].fanout, False, first[-1].pins, 5.5)]
    check_distinct(first, second)


def _model(lengths):
    return WireLoadFit(lengths=lengths)


@pytest.mark.parametrize("model, passed", [(11.001, False), (10.999, True)])
def test_gate_at_ten_percent(model, passed):
    placed = _model({1: 10.0, 2: 20.0, 3: 30.0})
    judgement = judge(_model({1: model, 2: 2 * model, 3: 3 * model}), placed)
    assert judgement.median == pytest.approx(abs(model - 10.0) / 10.0)
    assert judgement.passed is passed
    assert judgement.bound == WIRE_LOAD_BOUND


def test_gate_uses_only_the_fanouts_both_fit():
    judgement = judge(_model({1: 10.0, 2: 22.0, 4: 80.0}), _model({1: 10.0, 2: 20.0, 3: 1.0}))
    assert sorted(judgement.errors) == [1, 2]
    assert judgement.median == pytest.approx(0.05)


def test_wire_load_group_text():
    text = wire_load_group("isochron_counter", {2: 7.0, 1: 3.0}, 3.5, 0.0001, 0.0002)
    assert text == ('wire_load ("isochron_counter") {\n'
                    "  capacitance : 0.0002;\n"
                    "  resistance : 0.0001;\n"
                    "  area : 0;\n"
                    "  slope : 3.5;\n"
                    "  fanout_length (1, 3);\n"
                    "  fanout_length (2, 7);\n"
                    "}\n")


def test_wire_load_group_refuses_a_zero_slope():
    with pytest.raises(WireLoadError, match="slope"):
        wire_load_group("isochron_counter", {1: 3.0}, 0.0, 0.0001, 0.0002)


# The score of the other pin orders

@pytest.mark.parametrize("values", [(0.05, 0.20, 0.08), (0.20, 0.08, 0.05)])
def test_score_median_of_unequal_figures_in_both_orders(values):
    found = score({str(seed): value for seed, value in enumerate(values, 2)})
    assert found.median == pytest.approx(0.08)
    assert found.within == 2


@pytest.mark.parametrize("value, within", [(0.10, 1), (0.1001, 0)])
def test_score_counts_an_order_at_the_bound_as_within(value, within):
    assert score({"2": value}).within == within


@pytest.mark.parametrize("value", [float("nan"), -0.1, "5 %", None])
def test_garbled_score_figure_fails(value):
    with pytest.raises(WireLoadError, match="pin order 3"):
        score({"2": 0.05, "3": value})


def test_score_without_orders_fails():
    with pytest.raises(WireLoadError, match="no other pin order"):
        score({})


def _eleven(high):
    # Eleven orders, `high` of them past the bound
    return score({str(seed): (0.15 if seed < 2 + high else 0.05) for seed in range(2, 13)})


@pytest.mark.parametrize("high, keys", [
    (2, set()),
    (3, {"within"}),
    (6, {"median", "within"}),
])
def test_score_misses_its_median_and_its_count_apart(high, keys):
    assert set(score_misses(_eleven(high))) == {SCORE_PREFIX + key for key in keys}


def test_missed_score_must_stand_in_the_list_with_its_figures():
    found = _eleven(3)
    key = SCORE_PREFIX + "within"
    figure = score_misses(found)[key]
    assert "8 of 11 are within 10 %" in figure
    assert score_problems(found, {key: f"unmet: {figure}"}) == []
    assert "does not stand in" in score_problems(found, {}, "the list")[0]
    assert "does not give this run's figures" in score_problems(found, {key: "unmet: 7 of 11"})[0]


def test_listed_score_that_is_met_is_refused():
    key = SCORE_PREFIX + "median"
    assert "meets it" in score_problems(_eleven(0), {key: "unmet: 11 other pin orders"})[0]


@pytest.mark.parametrize("median, missed", [(0.10, False), (0.1001, True)])
def test_score_median_just_past_its_bound_is_missed(median, missed):
    found = score({"2": median - 0.05, "3": median, "4": median + 0.05})
    assert (SCORE_PREFIX + "median" in score_misses(found)) is missed
