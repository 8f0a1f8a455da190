# Least-squares fitting

import numpy as np
from scipy import optimize


class FitError(Exception):
    """A fit did not converge or its data cannot give an answer."""


def line(x, y):
    """Return (slope, intercept) of the least-squares line through x, y."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise FitError("a line needs two distinct abscissae")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def least_squares_fit(residual, start):
    """Minimise the sum of squares of residual(p) from start.

    Returns (p, rms). scipy's Levenberg-Marquardt solver does the work.
    """
    start = np.asarray(start, dtype=float)
    first = residual(start)
    if not np.all(np.isfinite(first)):
        raise FitError("residual is not finite at the start point")
    try:
        result = optimize.least_squares(residual, start, method="lm", x_scale="jac")
    except ValueError as error:
        raise FitError(f"least squares failed: {error}") from None
    if not result.success or not np.all(np.isfinite(result.fun)):
        raise FitError(f"least squares did not converge: {result.message}")
    return result.x, float(np.sqrt(np.mean(result.fun ** 2)))


def crossings(time, value, level, rising):
    """Return the interpolated times at which value crosses level."""
    time = np.asarray(time, dtype=float)
    margin = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((margin[:-1] <= 0) & (margin[1:] > 0))[0]
    else:
        index = np.nonzero((margin[:-1] >= 0) & (margin[1:] < 0))[0]
    fraction = margin[index] / (margin[index] - margin[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])
