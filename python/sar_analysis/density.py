"""Static linearity from transition levels"""

import numpy as np

from . import CODES
from .records import RecordError

MIN_HITS = 4
INNER = slice(1, CODES - 1)
EDGES = np.arange(1, CODES)


def as_codes(codes):
    """Return a record of codes as an integer array, or fail unless every code is an integer from 0 to 1023."""
    array = np.asarray(codes)
    if array.size == 0:
        raise RecordError("the record holds no codes")
    if array.ndim != 1 or array.dtype.kind not in "iu":
        raise RecordError("the record must be a flat sequence of integer codes")
    if array.min() < 0 or array.max() >= CODES:
        raise RecordError(f"the record holds codes outside 0 to {CODES - 1} ({array.min()} to {array.max()})")
    return array.astype(np.int64)


def transition_linearity(levels):
    """Return the DNL and INL of a converter from its 1023 transition levels, in volts or in LSB.

    levels[k - 1] is the input at which the code steps from k - 1 to k. DNL[k]
    is the width of code k in LSB, less one, where the LSB is the average width
    of the inner codes 1 to 1022. INL[k] is the error of the transition from
    code k - 1 to code k in the same LSB, with the least-squares line (gain and
    offset) removed, so a late transition has a positive INL. Codes 0 and 1023
    are open at one end, so DNL[0], DNL[1023] and INL[0] are NaN and no figure
    is taken from them. A code whose upper transition lies at or below its
    lower one is missing, and its DNL is -1 or less.
    """
    try:
        levels = np.asarray(levels, dtype=float)
    except (TypeError, ValueError):
        raise RecordError("the transition levels must be numbers") from None
    if levels.shape != EDGES.shape:
        raise RecordError(f"expected {EDGES.size} transition levels in a flat list, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise RecordError(f"transition levels {np.flatnonzero(~np.isfinite(levels)) + 1} are not finite")
    widths = np.diff(levels)
    lsb = widths.mean()
    if not lsb > 0:
        raise RecordError("the transition levels do not rise from code 1 to code 1023, so they give no LSB")

    # measure each inner code against the average width
    dnl = np.full(CODES, np.nan)
    dnl[INNER] = widths / lsb - 1.0

    # remove the best-fit line from the transitions
    errors = levels / lsb - EDGES
    centred = EDGES - EDGES.mean()
    slope = np.dot(centred, errors) / np.dot(centred, centred)
    inl = np.full(CODES, np.nan)
    inl[1:] = errors - errors.mean() - slope * centred

    return {
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "max_dnl_lsb": float(np.max(np.abs(dnl[INNER]))),
        "max_inl_lsb": float(np.max(np.abs(inl[1:]))),
        "missing_codes": [int(code) for code in np.flatnonzero(widths <= 0) + 1],
        "lsb": float(lsb),
    }


def find_transitions(convert, low, high, points, rounds):
    """Find the 1023 transition levels of a noise-free converter between inputs low and high.

    convert(inputs) returns the code of each input of an array, so each step
    is one batch. A ramp of `points` inputs brackets every transition between
    the first input that reaches its code and the input before, and each of
    `rounds` bisections halves every bracket at once. Return the middle of
    each final bracket and the bracket width, both in the unit of the inputs.
    A converter that is not monotonic still gives one crossing of each code.
    """
    if not low < high or points < 2 or rounds < 0:
        raise ValueError(f"a ramp from {low} to {high} in {points} points with {rounds} rounds brackets nothing")

    # bracket every transition on the ramp
    ramp = np.linspace(low, high, points)
    codes = converted(convert, ramp)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise RecordError(f"the ramp from {low:g} to {high:g} gives codes {codes[0]} to {codes[-1]}, "
                          f"so it does not cover the range 0 to {CODES - 1}")
    first = np.searchsorted(np.maximum.accumulate(codes), EDGES)
    lower, upper = ramp[first - 1], ramp[first]

    # halve every bracket, keeping a code below the edge at its lower end
    for _ in range(rounds):
        middle = (lower + upper) / 2
        reached = converted(convert, middle) >= EDGES
        lower = np.where(reached, lower, middle)
        upper = np.where(reached, middle, upper)

    return (lower + upper) / 2, (high - low) / (points - 1) / 2**rounds


def converted(convert, inputs):
    """Codes of one batch of inputs, one for each."""
    codes = as_codes(convert(inputs))
    if codes.size != inputs.size:
        raise RecordError(f"the converter returned {codes.size} codes for {inputs.size} inputs")
    return codes


def density(codes):
    """Return the DNL and INL of a record taken on a linear ramp that runs past both ends of the range.

    Each transition lies after the hits of every code below it, and the
    transitions give DNL and INL as transition_linearity() defines them.
    """
    array = as_codes(codes)
    hits = np.bincount(array, minlength=CODES).astype(float)

    # refuse a ramp that stops short of either end
    if hits[0] == 0:
        raise RecordError("the record never reaches code 0, so the ramp did not cover the bottom of the range")
    if hits[-1] == 0:
        raise RecordError(f"the record never reaches code {CODES - 1}, so the ramp did not cover the top of the range")
    average = hits[INNER].mean()
    if average < MIN_HITS:
        raise RecordError(f"{average:.3g} hits a code on average, fewer than {MIN_HITS}, so the record is too short")

    return transition_linearity(np.cumsum(hits)[:-1])
