"""Sine fit tests"""

import math

import pytest

from sar_analysis import LSB_V
from sar_analysis.sinefit import Clipped, fit

FREQUENCY = 0.95e6
TIMES = [187.5e-9 + 500e-9 * k for k in range(8)]


def sine_codes(peak_v, gain=1.0, offset_lsb=0.0, phase=0.3):
    return [math.floor(511.5 + offset_lsb + gain * peak_v * math.sin(2 * math.pi * FREQUENCY * t + phase) / LSB_V + 0.5)
            for t in TIMES]


def test_quantised_sine_is_within_half_an_lsb():
    result = fit(TIMES, sine_codes(0.96), FREQUENCY)
    assert result["error_lsb"] <= 0.5 + 1e-9
    assert result["amplitude"] == pytest.approx(0.96 / LSB_V, rel=2e-3)


def test_one_wrong_code_is_seen():
    codes = sine_codes(0.96)
    codes[3] += 4
    assert fit(TIMES, codes, FREQUENCY)["error_lsb"] > 2.5


def test_full_scale_at_gain_error_is_clipped():
    codes = [min(max(code, 0), 1023) for code in sine_codes(1.0, gain=1.012, phase=math.pi / 2 - 2 * math.pi * FREQUENCY * TIMES[0])]
    with pytest.raises(Clipped):
        fit(TIMES, codes, FREQUENCY)


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        fit(TIMES[:3], [500, 510, 520], FREQUENCY)
