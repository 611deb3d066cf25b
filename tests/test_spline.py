import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from isochron.stimulus.spline import Spline, SplineError, fit_edge

KNOTS = [0.0, 0.3, 0.5, 1.4, 1.6, 3.0, 4.1]
VALUES = [0.0, 0.8, -0.2, 1.5, 1.1, -0.7, 0.4]


def test_interval_formula_matches_natural_cubic_spline():
    spline = Spline.fit(KNOTS, VALUES)
    points = np.linspace(0.01, 4.09, 97)
    expected = CubicSpline(KNOTS, VALUES, bc_type="natural")(points)
    assert np.allclose(spline(points), expected, rtol=1e-12, atol=1e-12)


def test_natural_moments_are_zero_at_both_ends():
    moments = Spline.fit(KNOTS, VALUES).moments
    assert moments[0] == moments[-1] == 0.0
    assert any(moment != 0.0 for moment in moments[1:-1])


@pytest.mark.parametrize("knots", [[0.0, 2.0, 1.0], [0.0, 1.0, 1.0]])
def test_knots_not_increasing_fail(knots):
    with pytest.raises(SplineError, match="increase strictly"):
        Spline.fit(knots, [0.0, 1.0, 2.0])


def test_two_knots_give_a_straight_line():
    spline = Spline.fit([1.0, 3.0], [2.0, 6.0])
    assert spline(1.5) == pytest.approx(3.0, abs=1e-15)
    assert spline(2.0) == pytest.approx(4.0, abs=1e-15)
    assert spline(2.7) == pytest.approx(5.4, abs=1e-15)


def _smooth_edge():
    times = np.linspace(0.0, 400e-12, 801)
    shares = 0.5 * (1 + np.tanh((times - 200e-12) / 40e-12))
    return times, (shares - shares[0]) / (shares[-1] - shares[0])


def test_fit_edge_stays_within_tolerance():
    times, shares = _smooth_edge()
    spline = fit_edge(times, shares, tolerance=0.002)
    assert np.max(np.abs(spline(times) - shares)) <= 0.002

    # the seven level knots and both ends are not enough on their own
    assert len(spline.knots) > 9


def test_fit_edge_with_too_few_knots_allowed():
    times, shares = _smooth_edge()
    with pytest.raises(SplineError, match="not fitted within 0.20% of swing by 10 knots"):
        fit_edge(times, shares, tolerance=0.002, most=10)
