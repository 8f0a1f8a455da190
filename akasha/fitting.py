# Least-squares fitting

import numpy as np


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


def levenberg_marquardt(residual, start, iterations=200, tolerance=1e-10):
    """Minimise the sum of squares of residual(p) from start.

    Returns (p, rms). The Jacobian is taken by forward differences scaled to
    each parameter.
    """
    p = np.asarray(start, dtype=float).copy()
    r = residual(p)
    if not np.all(np.isfinite(r)):
        raise FitError("residual is not finite at the start point")
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        step_sizes = 1e-6 * np.maximum(np.abs(p), 1e-12)
        jacobian = np.empty((len(r), len(p)))
        for k, h in enumerate(step_sizes):
            shifted = p.copy()
            shifted[k] += h
            jacobian[:, k] = (residual(shifted) - r) / h
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            matrix = normal + damping * np.diag(np.diag(normal) + 1e-30)
            try:
                delta = -np.linalg.solve(matrix, gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = p + delta
            trial_r = residual(trial)
            trial_cost = float(trial_r @ trial_r) if np.all(np.isfinite(trial_r)) else np.inf
            if trial_cost < cost:
                converged = cost - trial_cost <= tolerance * max(cost, 1e-300)
                p, r, cost = trial, trial_r, trial_cost
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or converged:
            return p, float(np.sqrt(cost / len(r)))
    raise FitError(f"no convergence in {iterations} iterations")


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
