import pytest

from isochron.wires.flow import Net
from isochron.wires.wireload import (WIRE_LOAD_BOUND, WireLoadError, WireLoadFit, check_distinct, fanout_lengths,
                                     fit, judge, slope, wire_load_group)


def nets(rows, port=False):
    return [Net(f"n{index}", fanout, port, fanout + 1, length) for index, (fanout, length) in enumerate(rows)]


# Medians 3, 7 and 10 at fanouts 1, 2 and 3. The least-squares slope through them is 3.5.
HAND = [(1, 7.0), (2, 11.0), (3, 12.0), (1, 2.0), (2, 4.0), (3, 8.0), (2, 9.0), (1, 3.0), (3, 10.0), (2, 5.0)]


@pytest.mark.parametrize("rows", [HAND, HAND[::-1]])
def test_median_and_slope_by_hand(rows):
    lengths, counts, excluded = fanout_lengths(nets(rows))
    assert lengths == {1: 3.0, 2: 7.0, 3: 10.0}
    assert counts == {1: 3, 2: 4, 3: 3}
    assert excluded == {}
    assert slope(lengths) == pytest.approx(3.5)


def test_fanout_with_two_nets_is_left_out_and_recorded():
    result = fit(nets(HAND + [(4, 20.0), (4, 30.0)]))
    assert sorted(result.lengths) == [1, 2, 3]
    assert result.counts[3] == 3
    assert result.excluded == {4: 2}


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
