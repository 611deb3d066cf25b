"""Delay, slew and charge from the vectors of one run."""

import numpy as np


class NotCrossed(RuntimeError):
    pass


def crossings(times, values, level, rising):
    """Times at which values pass level in the given direction, by linear interpolation."""
    v = np.asarray(values) - level
    if rising:
        found = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        found = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    t = np.asarray(times)
    return t[found] + (0 - v[found]) * (t[found + 1] - t[found]) / (v[found + 1] - v[found])


def last_crossing(times, values, level, rising, what):
    found = crossings(times, values, level, rising)
    if len(found) == 0:
        raise NotCrossed(f"{what} never crosses {level:.4g} V {'rising' if rising else 'falling'}")
    return float(found[-1])


def output_edge(times, volts, vdd, rising, input_time, header):
    """Delay from the input's threshold crossing and the 20-80 slew of the output's last edge."""
    edge = "rise" if rising else "fall"
    low, high = header.slew_fractions(edge)
    middle = last_crossing(times, volts, header.output_fraction(edge) * vdd, rising, "the output")
    first, second = (low, high) if rising else (high, low)
    start = last_crossing(times, volts, first * vdd, rising, "the output")
    end = last_crossing(times, volts, second * vdd, rising, "the output")
    settled = volts[-1] / vdd if rising else 1 - volts[-1] / vdd
    if settled < high:
        raise NotCrossed(f"the output ends at {volts[-1]:.4g} V, short of its {high:.0%} threshold")
    slew = (end - start) / header.slew_derate_from_library
    return middle - input_time, slew


def charge(times, current):
    """Charge delivered into the pin by its source over the given samples (ngspice's branch current flows out of +)."""
    return float(-np.trapezoid(current, times))


# A disable is timed by the enabled device's current falling to this share of its on value.
OFF_FRACTION = 0.1
# The fall time that stands in for a slew spans this share down to OFF_FRACTION.
FALL_FROM = 0.9


def current_off(times, current, input_time, what="the device current", fraction=OFF_FRACTION):
    """(delay, fall time) of a current that is on at the first sample and turns off in the run.

    The delay runs from input_time to the last time the current falls through `fraction` of its
    first value, either sign. The fall time, from FALL_FROM to `fraction` of that value, sizes the
    window and the time step of the next run as an output slew would.
    """
    times, current = np.asarray(times, float), np.asarray(current, float)
    if len(current) < 2 or not np.all(np.isfinite(current)):
        raise ValueError(f"{what}: no usable current vector")
    on = current[0]
    if on == 0:
        raise NotCrossed(f"{what} carries no current before the edge")
    share = current / on
    if share[-1] > fraction:
        raise NotCrossed(f"{what} ends at {share[-1]:.3g} of its on value, above {fraction:g}")
    off = last_crossing(times, share, fraction, False, what)
    start = last_crossing(times[times <= off], share[times <= off], FALL_FROM, False, what)
    return off - input_time, off - start
