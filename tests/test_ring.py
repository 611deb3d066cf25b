import numpy as np
import pytest

from isochron.corners import load_corners
from isochron.kit import find_kit
from isochron.paths.library import EDGES, PathError, other_edge
from isochron.paths.sta import StaPath, parse_reports
from isochron.ring import ring
from isochron.ring.ring import (AVERAGED, PERIODS, RingError, period_error, period_of, ring_arcs, ring_path,
                                sta_ring, stage_rows, worst_stage)
from isochron.ring.rings import read_rings
from isochron.wires.layers import corner_layers

PS = 1e-12


@pytest.fixture(scope="module")
def path():
    kit = find_kit()
    corner = load_corners("corners.toml", kit)["tt_1p20V_25C"]
    return ring_path(ring_arcs(kit, read_rings("rings.toml")["inverting"]), corner_layers(kit, corner), 2.8, "pi")


def _pass(path, loop, came, analysis="max"):
    """A stand-in OpenSTA pass: even stage delays summing to each loop, and the slews that come round."""
    found = StaPath(path.name)
    for start in EDGES:
        steps = len(path.stages)
        arrivals = [loop[start] * index / (steps + 1) for index in range(steps + 1)]
        found.arrivals[(analysis, start)] = arrivals
        found.slews[(analysis, start)] = [20 * PS] * (steps + 1)
        found.ends[(analysis, start)] = (loop[start], came[start])
    return found


def test_period_is_both_loop_delays_by_hand(path, monkeypatch, tmp_path):
    loops = {"rise": 480 * PS, "fall": 520 * PS}
    monkeypatch.setattr(ring, "_sta_pass", lambda library, path, found, folder, slews, analysis: _pass(path, loops, {
        "rise": ring.SLEW_GUESS, "fall": ring.SLEW_GUESS}))
    timed = sta_ring("x.lib", path, None, tmp_path)
    assert timed.period == pytest.approx(1000 * PS, rel=1e-12, abs=0)
    assert timed.passes == 1
    # Every stage's delay, the last wire's included, adds up to the period.
    assert sum(timed.stages.values()) == pytest.approx(1000 * PS, rel=1e-9, abs=0)


def test_slews_that_settle_take_more_passes(path, monkeypatch, tmp_path):
    given = []

    def settling(library, path, found, folder, slews, analysis):
        given.append(dict(slews))
        # The slew that comes round moves to within a two-hundredth of 40 ps in one pass.
        came = {start: 40 * PS + (slews[other_edge(start)] - 40 * PS) / 200 for start in EDGES}
        return _pass(path, {"rise": 500 * PS, "fall": 500 * PS}, came)

    monkeypatch.setattr(ring, "_sta_pass", settling)
    timed = sta_ring("x.lib", path, None, tmp_path)
    assert timed.passes == 2
    assert given[1]["rise"] == pytest.approx(40 * PS + (ring.SLEW_GUESS - 40 * PS) / 200, rel=1e-9, abs=0)


def test_slews_that_do_not_settle_in_three_passes_fail(path, monkeypatch, tmp_path):
    counter = iter(range(1, 10))

    def drifting(library, path, found, folder, slews, analysis):
        step = next(counter)
        return _pass(path, {"rise": 500 * PS, "fall": 500 * PS}, {start: (30 + 5 * step) * PS for start in EDGES})

    monkeypatch.setattr(ring, "_sta_pass", drifting)
    with pytest.raises(RingError, match="did not settle within 1 % in 3 passes"):
        sta_ring("x.lib", path, None, tmp_path)


def _ring_wave(periods, period=1e-9, step=5e-12):
    times = np.arange(0, (periods + 0.75) * period, step)
    return times, 0.6 + 0.6 * np.sin(2 * np.pi * times / period - np.pi / 2)


def test_period_is_the_mean_of_the_last_ten():
    times, volts = _ring_wave(PERIODS + 2)
    found, periods = period_of(times, volts, 1.2, 0.5)
    assert found == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert len(periods) >= PERIODS and AVERAGED == 10


def test_crossings_just_short_of_fifteen_periods_ask_for_a_longer_run():
    times, volts = _ring_wave(PERIODS - 1)
    with pytest.raises(ring._Short):
        period_of(times, volts, 1.2, 0.5)


def test_a_ring_that_does_not_oscillate_fails():
    times = np.linspace(0, 10e-9, 1000)
    with pytest.raises(RingError, match="does not oscillate"):
        period_of(times, np.full_like(times, 0.6), 1.2, 0.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_stage_of_two_unequal_errors_in_either_order(order):
    errors = (0.02, -0.07)
    spice = {(1, "rise"): 30 * PS, (2, "fall"): 40 * PS}
    sta = {(1, "rise"): 30 * PS * (1 + errors[order[0]]), (2, "fall"): 40 * PS * (1 + errors[order[1]])}
    worst = worst_stage(stage_rows(sta, spice))
    assert worst["error"] == pytest.approx(-0.07, rel=1e-9, abs=0)
    assert worst["stage"] == (1, 2)[order.index(1)]


def test_period_error_by_hand_and_a_bad_period_fails():
    assert period_error(1.05e-9, 1e-9) == pytest.approx(0.05, rel=1e-9, abs=0)
    with pytest.raises(RingError, match="cannot be judged"):
        period_error(1e-9, float("nan"))


def test_garbled_opensta_report_fails(path):
    garbled = "isochron report max rise\nStartpoint: in (input port)\n  this line is no report\nisochron end\n"
    with pytest.raises(PathError, match="cannot be read"):
        parse_reports(garbled, path, "ring test", "sload/A")
