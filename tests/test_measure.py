import math

import numpy as np
import pytest

from isochron.arcs.measure import NotCrossed, charge, crossings, last_crossing, output_edge
from isochron.kit import find_kit
from isochron.liberty.header import read_header

VDD = 1.2
RC = 50e-12
INPUT_TIME = 20e-12


@pytest.fixture(scope="module")
def header():
    return read_header(find_kit().typ_liberty)


def _rc_edge(rising, settle=12.0):
    times = np.linspace(0.0, INPUT_TIME + settle * RC, 20001)
    share = np.where(times > INPUT_TIME, 1 - np.exp(-(times - INPUT_TIME) / RC), 0.0)
    return times, VDD * share if rising else VDD * (1 - share)


def test_crossing_of_a_ramp():
    times = np.linspace(0.0, 1e-9, 11)
    volts = np.linspace(0.0, 1.2, 11)
    assert crossings(times, volts, 0.3, rising=True) == pytest.approx([0.25e-9], rel=1e-12, abs=0)
    assert len(crossings(times, volts, 0.3, rising=False)) == 0


def test_crossings_respect_direction():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    volts = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert list(crossings(times, volts, 0.5, rising=True)) == [0.5, 2.5]
    assert list(crossings(times, volts, 0.5, rising=False)) == [1.5, 3.5]
    assert last_crossing(times, volts, 0.5, True, "the output") == 2.5
    assert last_crossing(times, volts, 0.5, False, "the output") == 3.5


def test_last_crossing_that_never_happens():
    with pytest.raises(NotCrossed, match="the output never crosses 0.9 V rising"):
        last_crossing([0.0, 1.0], [0.0, 0.5], 0.9, True, "the output")


@pytest.mark.parametrize("rising", [True, False])
def test_output_edge_of_rc(header, rising):
    times, volts = _rc_edge(rising)
    delay, slew = output_edge(times, volts, VDD, rising, INPUT_TIME, header)
    assert delay == pytest.approx(RC * math.log(2), rel=1e-3, abs=0)
    assert slew == pytest.approx(RC * math.log(4), rel=1e-3, abs=0)


def test_output_short_of_eighty_percent(header):
    times, volts = _rc_edge(True, settle=1.5)
    assert volts[-1] < 0.8 * VDD
    with pytest.raises(NotCrossed):
        output_edge(times, volts, VDD, True, INPUT_TIME, header)


def test_falling_edge_measured_as_rising(header):
    times, volts = _rc_edge(False)
    with pytest.raises(NotCrossed, match="rising"):
        output_edge(times, volts, VDD, True, INPUT_TIME, header)


def test_charge_of_constant_current():
    times = np.linspace(0.0, 1e-9, 101)
    current = np.full_like(times, -2e-6)
    assert charge(times, current) == pytest.approx(2e-15, rel=1e-12, abs=0)
