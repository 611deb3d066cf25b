"""Input edges shaped by a real driver stage and kept as splines."""

from dataclasses import dataclass

import numpy as np

from ..arcs.measure import NotCrossed, crossings
from ..spice.decks import OPTIONS
from .spline import Spline, fit_edge

DRIVER = "sg13g2_inv_4"
RAMP = 10e-12
START = 10e-12
SLEW_TOLERANCE = 0.005
SHAPE_TOLERANCE = 0.002
WINDOW_DOUBLINGS = 4
# Where the edge is taken to leave one rail and reach the other, as a share of swing.
EDGE_ENDS = 0.0005
# ngspice's alter reads at most 39 points into a PWL vector and fills the rest with garbage, so the replay
# keeps to 36 including the leading rail point.
PWL_POINTS = 35
REPLAY_TOLERANCE = 0.002


class DriverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    direction: str
    target: float
    slew: float
    ck: float
    spline: Spline

    @property
    def duration(self):
        return self.spline.knots[-1] * 1e-12

    def shares(self):
        """PWL points that follow the spline within the replay tolerance, greedily placed."""
        knots = np.asarray(self.spline.knots)
        dense = np.linspace(knots[0], knots[-1], 2001)
        target = np.clip(self.spline(dense), 0.0, 1.0)
        picks = {0, len(dense) - 1, *np.searchsorted(dense, knots[1:-1]).tolist()}
        while True:
            chosen = sorted(picks)
            error = np.abs(np.interp(dense, dense[chosen], target[chosen]) - target)
            worst = int(np.argmax(error))
            if error[worst] <= REPLAY_TOLERANCE:
                break
            if len(chosen) >= PWL_POINTS:
                raise DriverError(f"{self.direction} edge of {self.target * 1e12:.4g} ps needs more than "
                                  f"{PWL_POINTS} PWL points to stay within {REPLAY_TOLERANCE:.2%} of swing")
            picks.add(worst)
        values = np.maximum.accumulate(target[chosen])
        values[0], values[-1] = 0.0, 1.0
        return dense[chosen] * 1e-12, values

    def pwl(self, start, vdd):
        times, shares = self.shares()
        volts = shares * vdd if self.direction == "rise" else (1 - shares) * vdd
        return start + times, volts

    def middle(self, start, fraction=0.5):
        """Time at which the replayed edge crosses the fraction of swing."""
        times, shares = self.shares()
        return start + float(np.interp(fraction, shares, times))

    def as_dict(self):
        return {"direction": self.direction, "target": self.target, "slew": self.slew, "ck": self.ck,
                "knots": list(self.spline.knots), "values": list(self.spline.values)}

    @classmethod
    def from_dict(cls, data):
        return cls(data["direction"], data["target"], data["slew"], data["ck"], Spline.fit(data["knots"], data["values"]))


def driver_fields(kit, corner):
    return dict(driver=DRIVER, corner=corner.name, corner_lib=kit.corner_lib, mos=corner.mos,
                netlist=kit.netlist, temp=corner.temp, vdd=corner.vdd, options=OPTIONS)


def _ramp_command(direction, vdd):
    # The inverter's output rises when its input falls.
    low, high = (vdd, 0.0) if direction == "rise" else (0.0, vdd)
    return f"alter @vramp[pwl] = [ 0 {low} {START:.6e} {low} {START + RAMP:.6e} {high} ]"


def _shares(volts, vdd, direction):
    return volts / vdd if direction == "rise" else 1 - volts / vdd


def _run(bench, corner, direction, ck, guess):
    """(times, shares, slew) of the driver's output, the window doubled until the edge is complete."""
    stop = START + RAMP + 8 * guess + 50e-12
    for attempt in range(WINDOW_DOUBLINGS + 1):
        commands = [_ramp_command(direction, corner.vdd), f"alter ck = {ck:.6e}"]
        found = bench.simulate(commands, stop, max(0.2e-12, guess / 100), ["edge"])
        shares = _shares(found["edge"], corner.vdd, direction)
        if shares[-1] >= 1 - EDGE_ENDS:
            low = crossings(found["time"], shares, 0.2, True)
            high = crossings(found["time"], shares, 0.8, True)
            if len(low) and len(high):
                return found["time"], shares, float(high[-1] - low[-1])
        stop *= 2
    raise NotCrossed(f"{DRIVER} output at Ck {ck:.4g} F did not complete its {direction} edge in {stop / 2:.4g} s")


def shape(times, shares):
    """The edge from where it leaves the first rail to where it reaches the second, as a spline in ps."""
    middle = crossings(times, shares, 0.5, True)[-1]
    before = np.nonzero((times < middle) & (shares <= EDGE_ENDS))[0]
    after = np.nonzero((times > middle) & (shares >= 1 - EDGE_ENDS))[0]
    if not len(before) or not len(after):
        raise DriverError("driver edge does not start and end on its rails")
    first, last = before[-1], after[0]
    t = (times[first:last + 1] - times[first]) * 1e12
    s = shares[first:last + 1].copy()
    s[0], s[-1] = 0.0, 1.0
    return fit_edge(t, s, SHAPE_TOLERANCE)


def find_edge(bench, corner, direction, target):
    """Ck by regula falsi until the driver's 20-80 time is within 0.5 % of the target slew."""
    tried = []

    def attempt(ck):
        times, shares, slew = _run(bench, corner, direction, ck, target)
        tried.append((abs(slew - target), ck, times, shares, slew))
        return slew

    def close(slew):
        return abs(slew - target) <= SLEW_TOLERANCE * target

    low_ck, low_slew = 0.0, attempt(0.0)
    if low_slew > target * (1 + SLEW_TOLERANCE):
        raise DriverError(f"{corner.name}: {DRIVER} unloaded gives a {direction} slew of {low_slew * 1e12:.4g} ps, "
                          f"above the target {target * 1e12:.4g} ps")

    # bracket
    high_ck, high_slew = 10e-15, None
    while not close(low_slew):
        high_slew = attempt(high_ck)
        if high_slew >= target or close(high_slew):
            break
        low_ck, low_slew, high_ck = high_ck, high_slew, high_ck * 4
        if high_ck > 1e-9:
            raise DriverError(f"{corner.name}: no Ck up to 1 nF gives a {direction} slew of {target * 1e12:.4g} ps")

    # Illinois regula falsi
    side = 0
    for _ in range(40):
        if close(min(tried, key=lambda item: item[0])[4]):
            break
        ck = low_ck + (target - low_slew) * (high_ck - low_ck) / (high_slew - low_slew)
        slew = attempt(ck)
        if slew < target:
            low_ck, low_slew = ck, slew
            if side == -1:
                high_slew = target + (high_slew - target) / 2
            side = -1
        else:
            high_ck, high_slew = ck, slew
            if side == 1:
                low_slew = target + (low_slew - target) / 2
            side = 1
    else:
        raise DriverError(f"{corner.name}: Ck search for a {direction} slew of {target * 1e12:.4g} ps did not converge")

    _, ck, times, shares, slew = min(tried, key=lambda item: item[0])
    return Edge(direction, target, slew, ck, shape(times, shares)), len(tried)
