"""Comparator noise integral tests"""

import pytest

from sar_analysis import noise_post
from sar_analysis.noise import integrated_sigma, resistor_density, worst
from sar_analysis.records import RecordError


def test_resistor_over_one_nanosecond():
    density = resistor_density(10e3, 27.0)
    assert integrated_sigma(density, 1e-9) == pytest.approx(0.29e-3, abs=0.005e-3)


def test_latch_adds_in_power():
    assert integrated_sigma(0.0, 1e-9, 3e-4) == pytest.approx(3e-4)
    assert integrated_sigma(2 * (4e-4) ** 2 * 1e-9, 1e-9, 3e-4) == pytest.approx(5e-4)


def test_longer_integration_lowers_noise():
    density = resistor_density(10e3, 27.0)
    assert integrated_sigma(density, 4e-9) == pytest.approx(integrated_sigma(density, 1e-9) / 2)


def test_worst_in_both_orders():
    assert worst({"a": 300.0, "b": 410.0}) == ("b", 410.0)
    assert worst({"b": 410.0, "a": 300.0}) == ("b", 410.0)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        integrated_sigma(1e-16, 0.0)
    with pytest.raises(ValueError):
        integrated_sigma(-1e-16, 1e-9)


def test_post_picks_each_common_mode():
    figures = {}
    for mode, t_int in zip(noise_post.COMMON_MODES, (1e-9, 2e-9, 4e-9)):
        figures |= {f"density_{mode}": resistor_density(10e3, 27.0), f"tint_{mode}": t_int, f"latch_{mode}": 0.0}
    sigmas = noise_post.analyse(figures)
    assert sigmas["noise_uv_cm050"] == pytest.approx(288, abs=2)
    assert sigmas["noise_uv_cm060"] == pytest.approx(144, abs=1)


def test_post_fails_on_a_missing_figure():
    figures = {"density_cm050": 1e-16, "tint_cm050": 1e-9, "latch_cm050": 0.0}
    with pytest.raises(RecordError):
        noise_post.analyse(figures)
