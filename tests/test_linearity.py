"""Best-fit line tests"""

import math

import pytest

from sar_analysis import LSB_V
from sar_analysis.linearity import best_fit, ideal_code

INPUTS = [-0.875, -0.625, -0.375, -0.125, 0.125, 0.375, 0.625, 0.875]


def converter(v, gain=1.0, offset_lsb=0.0):
    """A converter whose code centres lie on a line of the given gain and offset."""
    return 511.5 + offset_lsb + gain * v / LSB_V


def test_ideal_line_has_no_error():
    fit = best_fit(INPUTS, [converter(v) for v in INPUTS])
    assert fit["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert fit["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert fit["linearity_lsb"] == pytest.approx(0, abs=1e-9)


def test_gain_and_offset_are_recovered():
    fit = best_fit(INPUTS, [converter(v, 1.012, 2.0) for v in INPUTS])
    assert fit["gain_error_pct"] == pytest.approx(1.2, abs=1e-6)
    assert fit["offset_lsb"] == pytest.approx(2.0, abs=1e-6)


def test_doubled_lsb_is_caught():
    codes = [converter(v) for v in INPUTS]
    fit = best_fit(INPUTS, codes, lsb_v=2 * LSB_V)
    assert fit["gain_error_pct"] == pytest.approx(100.0, abs=1e-6)


def test_negative_offset_keeps_its_sign():
    fit = best_fit(INPUTS, [converter(v, 1.0, -3.0) for v in INPUTS])
    assert fit["offset_lsb"] == pytest.approx(-3.0, abs=1e-6)


def test_largest_deviation_is_found_in_either_order():
    codes = [converter(v) for v in INPUTS]
    codes[2] += 1.5
    codes[6] -= 0.5
    forward = best_fit(INPUTS, codes)["linearity_lsb"]
    backward = best_fit(INPUTS[::-1], codes[::-1])["linearity_lsb"]
    assert forward == pytest.approx(backward)
    assert 1.2 < forward < 1.5


def test_too_few_points_fail():
    with pytest.raises(ValueError):
        best_fit([0.1, 0.2], [10, 20])


def test_ideal_codes():
    assert ideal_code(0.0) == 512
    assert ideal_code(-1e-6) == 511
    assert ideal_code(0.875) == 512 + math.floor(0.875 / LSB_V)
    assert ideal_code(1.5) == 1023
    assert ideal_code(-1.5) == 0
