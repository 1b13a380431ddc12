"""Sine error of the full transient"""

from . import records
from .frames import codes_at_valid, sample_times
from .sinefit import fit

FRAMES = 8


def analyse(figures, table):
    """Codes of the eight frames, their sampling instants, and the sine fit of the codes."""
    supply = records.need(figures, "supply")
    start = records.need(figures, "frame_start")
    period = records.need(figures, "frame_period")
    frequency = records.need(figures, "sine_hz")
    codes = codes_at_valid(table, supply, start, period, FRAMES)
    if None in codes:
        raise records.RecordError(f"frames {[f for f, c in enumerate(codes) if c is None]} have no valid pulse")
    instants = sample_times(table, supply)[:FRAMES]
    if len(instants) < FRAMES:
        raise records.RecordError(f"only {len(instants)} sampling instants in the record")
    return codes, instants, fit(instants, codes, frequency)
