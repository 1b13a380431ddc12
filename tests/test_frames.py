"""Frame decoding tests on a synthetic logic record"""

import pytest

from sar_analysis import dc_post
from sar_analysis.frames import codes_at_valid, reversals, sample_times
from sar_analysis.records import RecordError

SUPPLY = 1.2
START = 31.25e-9
PERIOD = 500e-9
STEP = 0.5e-9


def synthetic(codes, falls=()):
    """A record with smp high for the first 156.25 ns of each frame and valid in its last cycle, cycle 15.

    falls lists (frame, ctl name) of one bit raised at 250 ns into the frame and lowered at 300 ns.
    """
    table = {name: [] for name in ["time", *dc_post.COLUMNS]}
    points = int((START + len(codes) * PERIOD + 40e-9) / STEP)
    for point in range(points):
        time = point * STEP
        frame, inside = divmod(time - START, PERIOD)
        frame = int(frame) if time >= START else -1
        table["time"].append(time)
        table["smp"].append(SUPPLY if frame >= 0 and inside < 156.25e-9 else 0.0)
        last_cycle = frame >= 0 and inside >= 468.75e-9
        table["valid"].append(SUPPLY if last_cycle else 0.0)
        shown = codes[frame] if last_cycle else codes[frame - 1] if frame >= 1 else 0
        for bit in range(10):
            table[f"code{bit}"].append(SUPPLY if shown >> bit & 1 else 0.0)
        for name in dc_post.CTL:
            high = (frame, name) in falls and 250e-9 <= inside < 300e-9
            table[name].append(SUPPLY if high else 0.0)
    return table


def test_codes_are_read_at_each_valid():
    codes = [896, 448, 704, 192, 832, 320, 576, 64]
    table = synthetic(codes)
    assert codes_at_valid(table, SUPPLY, START, PERIOD, 8) == codes


def test_missing_valid_leaves_a_gap():
    table = synthetic([896, 448, 704])
    table["valid"] = [0.0 if 0.9e-6 <= t < 1.1e-6 else v for t, v in zip(table["time"], table["valid"])]
    assert codes_at_valid(table, SUPPLY, START, PERIOD, 3) == [896, None, 704]


def test_reversals_count_only_falls_while_holding():
    table = synthetic([1, 2, 3], falls={(0, "ctl_p15"), (1, "ctl_n3")})
    assert reversals(table, SUPPLY, dc_post.CTL) == 2
    assert len(sample_times(table, SUPPLY)) == 3


def test_dc_post_counts_conversions_within_window():
    inputs = [0.875, -0.125, 0.375, -0.625, 0.625, -0.375, 0.125, -0.875]
    ideal = [960, 448, 704, 192, 832, 320, 576, 64]
    codes = list(ideal)
    codes[5] += 40
    figures = {"supply": SUPPLY, "frame_start": START, "frame_period": PERIOD}
    figures |= {f"vin_f{frame}": v for frame, v in enumerate(inputs)}
    results = dc_post.analyse(figures, synthetic(codes))
    assert results["conversions"] == 7
    assert results["code_f5"] == ideal[5] + 40


def test_dc_post_fails_without_inputs():
    with pytest.raises(RecordError):
        dc_post.analyse({"supply": SUPPLY, "frame_start": START, "frame_period": PERIOD}, synthetic([1] * 8))
