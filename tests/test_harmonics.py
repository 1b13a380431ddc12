"""Harmonic analysis tests"""

import math

import pytest

from sar_analysis.harmonics import bin_of, harmonics


def record(count, cycles, amplitude, third=0.0, offset=0.0, phase=0.3):
    return [offset + amplitude * math.sin(2 * math.pi * cycles * n / count + phase)
            + third * math.sin(3 * (2 * math.pi * cycles * n / count + phase)) for n in range(count)]


def test_folded_bins():
    assert bin_of(3, 19, 40) == 17
    assert bin_of(2, 19, 40) == 2


def test_pure_sine_has_no_harmonics():
    result = harmonics(record(40, 19, 0.96, offset=0.01), 19)
    assert result["fundamental_v"] == pytest.approx(0.96)
    assert result["hd3_dbfs"] < -150
    assert result["residual_mv"] == pytest.approx(0.0, abs=1e-9)


def test_third_harmonic_is_found():
    result = harmonics(record(40, 19, 0.96, third=1e-3), 19)
    assert result["hd3_dbfs"] == pytest.approx(-60.0, abs=0.01)
    assert result["residual_mv"] == pytest.approx(1.0, abs=0.01)


def test_shared_factor_fails():
    with pytest.raises(ValueError):
        harmonics(record(40, 18, 0.96), 18)
