"""Natural cubic spline kept as knots, values and moments."""

from dataclasses import dataclass

import numpy as np


class SplineError(ValueError):
    pass


def natural_moments(knots, values):
    """Second derivatives at the knots, zero at both ends."""
    x = np.asarray(knots, float)
    f = np.asarray(values, float)
    count = len(x)
    if count < 2 or len(f) != count:
        raise SplineError("a spline needs two or more knots with one value each")
    h = np.diff(x)
    if np.any(h <= 0):
        raise SplineError("spline knots must increase strictly")
    moments = np.zeros(count)
    if count == 2:
        return moments

    # tridiagonal system for the inner moments
    inner = count - 2
    lower = h[1:-1] / 6.0
    diagonal = (h[:-1] + h[1:]) / 3.0
    upper = h[1:-1] / 6.0
    rhs = (f[2:] - f[1:-1]) / h[1:] - (f[1:-1] - f[:-2]) / h[:-1]

    # Thomas algorithm
    c_prime = np.zeros(inner)
    d_prime = np.zeros(inner)
    c_prime[0] = upper[0] / diagonal[0] if inner > 1 else 0.0
    d_prime[0] = rhs[0] / diagonal[0]
    for i in range(1, inner):
        denominator = diagonal[i] - lower[i - 1] * c_prime[i - 1]
        c_prime[i] = upper[i] / denominator if i < inner - 1 else 0.0
        d_prime[i] = (rhs[i] - lower[i - 1] * d_prime[i - 1]) / denominator
    solution = np.zeros(inner)
    solution[-1] = d_prime[-1]
    for i in range(inner - 2, -1, -1):
        solution[i] = d_prime[i] - c_prime[i] * solution[i + 1]
    moments[1:-1] = solution
    return moments


@dataclass(frozen=True)
class Spline:
    knots: tuple
    values: tuple
    moments: tuple

    @classmethod
    def fit(cls, knots, values):
        moments = natural_moments(knots, values)
        return cls(tuple(map(float, knots)), tuple(map(float, values)), tuple(map(float, moments)))

    def __call__(self, points):
        """The course's interval formula, clamped to the end values outside the knots."""
        x = np.asarray(self.knots)
        f = np.asarray(self.values)
        m = np.asarray(self.moments)
        t = np.atleast_1d(np.asarray(points, float))
        i = np.clip(np.searchsorted(x, t, side="right"), 1, len(x) - 1)
        h = x[i] - x[i - 1]
        r1 = x[i] - t
        r2 = t - x[i - 1]
        f1, f2 = f[i - 1], f[i]
        m1, m2 = m[i - 1], m[i]
        y = (m1 * r1**3 / (6 * h) + m2 * r2**3 / (6 * h)
             + (f1 - m1 * h**2 / 6) * r1 / h + (f2 - m2 * h**2 / 6) * r2 / h)
        y = np.where(t < x[0], f[0], np.where(t > x[-1], f[-1], y))
        return y if np.ndim(points) else float(y[0])


def fit_edge(times, shares, tolerance=0.002, most=400):
    """Knots placed until the spline stays within tolerance (share of swing) of every simulated point."""
    t = np.asarray(times, float)
    s = np.asarray(shares, float)
    levels = [0.05, 0.2, 0.35, 0.5, 0.65, 0.8, 0.95]
    chosen = {0, len(t) - 1}
    for level in levels:
        chosen.add(int(np.argmin(np.abs(s - level))))
    while True:
        picked = sorted(chosen)
        spline = Spline.fit(t[picked], s[picked])
        error = np.abs(spline(t) - s)
        worst = int(np.argmax(error))
        if error[worst] <= tolerance:
            return spline
        if len(picked) >= most or worst in chosen:
            raise SplineError(f"edge not fitted within {tolerance:.2%} of swing by {len(picked)} knots")
        chosen.add(worst)
