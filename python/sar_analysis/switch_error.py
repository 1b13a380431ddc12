"""Sampled error of the bootstrapped switch as a function of the input and its slope"""

import math

import numpy as np

from .records import RecordError

# e = c0 + c1 v + c2 v^2 + c3 v^3 + s (k0 + k1 v + k2 v^2), with v in volts and s in volts a second
STATIC_TERMS = 4
SLOPE_TERMS = 3
TERMS = STATIC_TERMS + SLOPE_TERMS
LARGEST_ERROR_V = 0.1
SLOPE_SCALE = 1e-6


def sine_inputs(edges, vcm, amplitude, frequency, phase, start):
    """Input and slope of a sine vcm + amplitude sin(2 pi f (t - start) + phase) at each edge."""
    omega = 2 * math.pi * frequency
    angles = [omega * (edge - start) + phase for edge in edges]
    return ([vcm + amplitude * math.sin(angle) for angle in angles],
            [amplitude * omega * math.cos(angle) for angle in angles])


def basis(inputs, slopes):
    """Columns of the fit, with the slope in volts a microsecond to keep them of one size."""
    v = np.asarray(inputs, dtype=float)
    s = np.asarray(slopes, dtype=float) * SLOPE_SCALE
    return np.column_stack([v ** power for power in range(STATIC_TERMS)]
                           + [s * v ** power for power in range(SLOPE_TERMS)])


def fit(inputs, slopes, errors):
    """Least-squares coefficients c0 to c3 (volts) and k0 to k2 (seconds) of the sampled error, and the rms
    residual in volts.

    A record with too few samples, a value that is not finite, an error too large for a tracked input, or samples
    that do not tell the static part from the slope's (for example every sample at one phase) fails.
    """
    inputs, slopes, errors = (np.asarray(values, dtype=float) for values in (inputs, slopes, errors))
    if not len(inputs) == len(slopes) == len(errors):
        raise RecordError(f"{len(inputs)} inputs, {len(slopes)} slopes and {len(errors)} errors do not pair up")
    if len(errors) < TERMS + 2:
        raise RecordError(f"{len(errors)} samples are too few for the switch fit, which needs {TERMS + 2}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(slopes)) and np.all(np.isfinite(errors))):
        raise RecordError("the switch record holds a value that is not a number")
    if np.max(np.abs(errors)) > LARGEST_ERROR_V:
        raise RecordError(f"a sampled error of {np.max(np.abs(errors)):.4g} V is no tracking error")

    matrix = basis(inputs, slopes)
    if np.linalg.matrix_rank(matrix, tol=1e-9 * np.abs(matrix).max()) < TERMS:
        raise RecordError("the samples do not separate the switch's static error from its slope error")
    solution, *_ = np.linalg.lstsq(matrix, errors, rcond=None)
    residual = float(np.sqrt(np.mean(np.square(matrix @ solution - errors))))
    static = [float(value) for value in solution[:STATIC_TERMS]]
    slope = [float(value) * SLOPE_SCALE for value in solution[STATIC_TERMS:]]
    return static, slope, residual


def error(static, slope, inputs, slopes):
    """Sampled error of the fitted switch at each input and slope."""
    v = np.asarray(inputs, dtype=float)
    s = np.asarray(slopes, dtype=float)
    return (sum(value * v ** power for power, value in enumerate(static))
            + s * sum(value * v ** power for power, value in enumerate(slope)))
