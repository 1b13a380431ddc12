"""Sine fit of converter codes at a known frequency"""

import math

from . import CODES


class Clipped(ValueError):
    """The record reaches the end of the code range, so a fit means nothing."""


def fit(times_s, codes, frequency_hz):
    """Fit code = a cos(wt) + b sin(wt) + c by least squares.

    Return amplitude and offset in codes and the largest distance of a code
    from the fitted sine in LSB.
    """
    if len(times_s) != len(codes) or len(codes) < 4:
        raise ValueError("a sine fit needs four or more samples, each with its time")
    if any(code <= 0 or code >= CODES - 1 for code in codes):
        raise Clipped("the record holds code 0 or 1023")
    omega = 2 * math.pi * frequency_hz
    basis = [(math.cos(omega * t), math.sin(omega * t), 1.0) for t in times_s]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    target = [sum(row[i] * code for row, code in zip(basis, codes)) for i in range(3)]
    a, b, c = _solve(normal, target)
    errors = [code - (a * row[0] + b * row[1] + c) for row, code in zip(basis, codes)]
    return {"amplitude": math.hypot(a, b), "offset": c, "error_lsb": max(abs(e) for e in errors)}


def _solve(matrix, vector):
    """Solve a small linear system by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise ValueError("the samples do not determine the sine")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(size):
            if r != column:
                factor = rows[r][column] / rows[column][column]
                rows[r] = [x - factor * y for x, y in zip(rows[r], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]
