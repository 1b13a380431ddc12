"""Sine error of the full transient"""

import sys

from . import records
from .dc_post import COLUMNS
from .frames import codes_at_valid, sample_times
from .sinefit import Clipped, fit

FRAMES = 8


def analyse(figures, table):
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
    return codes, fit(instants, codes, frequency)


def main():
    folder = records.run_folder()
    figures = records.read_figures(folder / "run.log")
    table = records.read_table(folder / "sine_record.txt", COLUMNS)
    try:
        codes, result = analyse(figures, table)
    except Clipped:
        print("the record is clipped (code 0 or 1023), so no sine is fitted")
        sys.exit(1)

    # report the codes and the fit
    for frame, code in enumerate(codes):
        print(f"code_f{frame} = {code}")
    print(f"amplitude_codes = {result['amplitude']:.6g}")
    print(f"error_lsb = {result['error_lsb']:.6g}")
    print(f"cpu_seconds = {records.need(figures, 'total_analysis_time'):.6g}")


if __name__ == "__main__":
    records.run(main)
