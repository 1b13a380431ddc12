"""Switch error fit tests"""

import math

import numpy as np
import pytest

from sar_analysis import switch_error
from sar_analysis.records import RecordError

VCM = 0.55
AMPLITUDE = 0.5
FREQUENCY = 1e6
FRAME = 187.5e-9
START = 20e-9


def record(static, slope, count=16, amplitude=AMPLITUDE):
    """Inputs, slopes and errors of a switch with known coefficients, sampled at evenly spaced phases."""
    edges = [START + (k + 2) * FRAME + 0.4e-9 for k in range(count)]
    inputs, slopes = switch_error.sine_inputs(edges, VCM, amplitude, FREQUENCY, 0.3, START)
    errors = switch_error.error(static, slope, inputs, slopes)
    return inputs, slopes, errors


def test_sine_inputs_follow_the_sine_and_its_derivative():
    inputs, slopes = switch_error.sine_inputs([START, START + 0.25e-6], VCM, AMPLITUDE, FREQUENCY, 0.0, START)
    assert inputs == pytest.approx([VCM, VCM + AMPLITUDE])
    assert slopes[0] == pytest.approx(AMPLITUDE * 2 * math.pi * FREQUENCY)
    assert abs(slopes[1]) < 1e-6 * slopes[0]


@pytest.mark.parametrize("sign", [1, -1], ids=["lag", "lead"])
def test_fit_returns_a_known_lag_and_cubic(sign):
    static = [sign * -0.5e-3, sign * 2e-3, sign * -4e-3, sign * 1.5e-3]
    slope = [sign * -1.8e-9, sign * -1.9e-9, sign * 0.6e-9]
    found_static, found_slope, residual = switch_error.fit(*record(static, slope))
    assert found_static == pytest.approx(static, rel=1e-6, abs=1e-12)
    assert found_slope == pytest.approx(slope, rel=1e-6, abs=1e-18)
    assert residual < 1e-9


def test_fit_keeps_a_pure_lag_out_of_the_static_part():
    found_static, found_slope, _ = switch_error.fit(*record([0, 0, 0, 0], [-3e-9, 0, 0]))
    assert np.max(np.abs(found_static)) < 1e-12
    assert found_slope[0] == pytest.approx(-3e-9)


def test_fit_keeps_a_static_cubic_out_of_the_slope_part():
    found_static, found_slope, _ = switch_error.fit(*record([1e-3, -2e-3, 3e-3, -1e-3], [0, 0, 0]))
    assert found_static == pytest.approx([1e-3, -2e-3, 3e-3, -1e-3])
    assert np.max(np.abs(found_slope)) < 1e-18


def test_residual_reports_what_the_form_cannot_hold():
    inputs, slopes, errors = record([0, 0, 0, 0], [-2e-9, 0, 0])
    errors = errors + 1e-4 * np.sin(5 * np.arcsin((np.asarray(inputs) - VCM) / AMPLITUDE))
    *_, residual = switch_error.fit(inputs, slopes, errors)
    assert 1e-5 < residual < 1e-4


def test_error_doubles_with_twice_the_slope():
    once = switch_error.error([0, 0, 0, 0], [-2e-9, 1e-9, 0], [0.3], [1e6])
    twice = switch_error.error([0, 0, 0, 0], [-2e-9, 1e-9, 0], [0.3], [2e6])
    assert twice[0] == pytest.approx(2 * once[0])
    assert once[0] == pytest.approx(-1.7e-3)


def test_too_few_samples_fail():
    with pytest.raises(RecordError, match="too few"):
        switch_error.fit(*record([0, 0, 0, 0], [-2e-9, 0, 0], count=8))


def test_samples_at_one_phase_fail():
    inputs, slopes, errors = record([0, 0, 0, 0], [-2e-9, 0, 0])
    with pytest.raises(RecordError, match="separate"):
        switch_error.fit([inputs[3]] * 16, [slopes[3]] * 16, [errors[3]] * 16)


def test_garbled_record_fails():
    inputs, slopes, errors = record([0, 0, 0, 0], [-2e-9, 0, 0])
    with pytest.raises(RecordError, match="not a number"):
        switch_error.fit(inputs, slopes, [*errors[:-1], math.nan])
    with pytest.raises(RecordError, match="no tracking error"):
        switch_error.fit(inputs, slopes, [*errors[:-1], 10 - inputs[-1]])
    with pytest.raises(RecordError, match="pair up"):
        switch_error.fit(inputs, slopes[:-1], errors)


def test_sine_bench_gives_each_side_its_input_and_slope():
    from sar_analysis.sine_bench import model_inputs

    figures = {"vcm_in": 0.55, "sine_peak": 0.96, "sine_hz": 1e6, "sine_phase": 0.0}
    (vinp, vinn, slope_p, slope_n), (top_p, top_n, flat_p, flat_n) = model_inputs(figures, [0.0, 0.25e-6])
    assert (vinp, vinn) == pytest.approx((0.55, 0.55))
    assert slope_p == pytest.approx(0.48 * 2 * math.pi * 1e6)
    assert slope_n == pytest.approx(-slope_p)
    assert (top_p, top_n) == pytest.approx((1.03, 0.07))
    assert abs(flat_p) < 1e-6 * slope_p and abs(flat_n) < 1e-6 * slope_p


def test_sine_bench_without_its_sine_fails():
    from sar_analysis.sine_bench import model_inputs

    with pytest.raises(RecordError, match="sine_phase"):
        model_inputs({"vcm_in": 0.55, "sine_peak": 0.96, "sine_hz": 1e6}, [0.0])
