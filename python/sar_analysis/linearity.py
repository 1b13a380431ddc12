"""Best-fit line of a converter's codes"""

import math

from . import LSB_V, MID_CODE


def best_fit(inputs_v, codes, lsb_v=LSB_V):
    """Fit code = offset + slope * v by least squares.

    Return gain error in percent against the ideal slope 1/LSB, offset in LSB
    at zero input against the ideal mid-scale code, and the largest distance of
    a code from the line in LSB.
    """
    if len(inputs_v) != len(codes) or len(codes) < 3:
        raise ValueError("a best-fit line needs three or more inputs, each with its code")
    count = len(codes)
    mean_v = sum(inputs_v) / count
    mean_code = sum(codes) / count
    spread = sum((v - mean_v) ** 2 for v in inputs_v)
    if spread == 0:
        raise ValueError("the inputs are all equal")
    slope = sum((v - mean_v) * (c - mean_code) for v, c in zip(inputs_v, codes)) / spread
    intercept = mean_code - slope * mean_v
    deviation = max(abs(c - (intercept + slope * v)) for v, c in zip(inputs_v, codes))
    return {
        "gain_error_pct": 100.0 * (slope * lsb_v - 1.0),
        "offset_lsb": intercept - MID_CODE,
        "linearity_lsb": deviation,
    }


def ideal_code(v, lsb_v=LSB_V):
    """The code of an ideal converter for a differential input v."""
    return min(max(math.floor(v / lsb_v) + 512, 0), 1023)
