"""Real-number model tests"""

import math
import random

import numpy as np
import pytest

from sar_analysis import LSB_V, model_bench, model_run, switching
from sar_analysis.density import transition_linearity
from sar_analysis.model_run import BINARY, convert, ideal_params
from sar_analysis.parts import COUNT, UNITS
from sar_analysis.records import RecordError

COMMON = 0.55
RAMP = [-1.05 + 2.1 * (k + 1 / 7) / 4000 for k in range(4001)]


def differential(values, common=COMMON):
    return [(common + value / 2, common - value / 2) for value in values]


def level(value, gain=1.0, offset=0.0):
    return gain * value / LSB_V + offset


def quantise(value, gain=1.0, offset=0.0):
    return min(max(math.floor(level(value, gain, offset)) + 512, 0), 1023)


def mismatches(values, codes, gain=1.0, offset=0.0, tie=1e-6):
    """Inputs whose code differs from an ideal quantiser, leaving out those within `tie` LSB of a threshold."""
    wrong = []
    for value, code in zip(values, codes, strict=True):
        position = level(value, gain, offset)
        if abs(position - round(position)) > tie and code != quantise(value, gain, offset):
            wrong.append((value, code, quantise(value, gain, offset)))
    return wrong


def noisy_params():
    params = ideal_params(gain=1.004, offset_lsb=0.3)
    params.update(ktc_p=0.07e-3, ktc_n=0.07e-3, noise=0.4e-3)
    return params


def test_binary_is_built():
    assert BINARY.is_file(), f"{BINARY} is missing; run make model"


@pytest.mark.parametrize("plain", [False, True], ids=["crs", "plain"])
def test_ideal_core_is_an_ideal_quantiser(plain):
    codes = convert(ideal_params(), differential(RAMP), plain=plain)
    assert mismatches(RAMP, codes) == []
    assert codes[0] == 0 and codes[-1] == 1023


def test_each_code_belongs_to_its_input():
    values = list(RAMP[::4])
    random.Random(5).shuffle(values)
    codes = convert(ideal_params(), differential(values))
    assert mismatches(values, codes) == []
    assert len({quantise(value) for value in values}) > 900


@pytest.mark.parametrize("plain", [False, True], ids=["crs", "plain"])
def test_gain_and_offset_match_the_quantiser(plain):
    codes = convert(ideal_params(gain=1.012, offset_lsb=2.0), differential(RAMP), plain=plain)
    assert mismatches(RAMP, codes, 1.012, 2.0) == []


@pytest.mark.parametrize("gain, offset", [(1.0, 2.0), (1.012, 0.0)], ids=["no_attenuation", "no_offset"])
def test_leaving_out_a_term_misses_the_quantiser(gain, offset):
    codes = convert(ideal_params(gain=gain, offset_lsb=offset), differential(RAMP))
    assert len(mismatches(RAMP, codes, 1.012, 2.0)) > len(RAMP) / 2


def switching_code(value, weights_p, weights_n):
    """Code and closest approach to a threshold, in units, from the Python switching model."""
    return switching.convert(value / LSB_V, weights_p, weights_n)


def mismatched(seed):
    """Weights of both sides with 1 % unit mismatch, and the ideal core's parameters with those weights."""
    rng = random.Random(seed)
    weights = {side: [units * (1 + 0.01 * rng.gauss(0, 1)) for units in UNITS] for side in "pn"}
    params = ideal_params()
    for side in "pn":
        for index in range(COUNT):
            params[f"g_{side}_{index}"] = weights[side][index] / 512
    return weights, params


def test_mismatched_array_follows_the_switching_model():
    weights, params = mismatched(11)
    codes = convert(params, differential(RAMP))

    compared = 0
    for value, code in zip(RAMP, codes):
        expected, closest = switching_code(value, weights["p"], weights["n"])
        if closest > 1e-6:
            assert code == expected, f"input {value} V"
            compared += 1
    assert compared > len(RAMP) - 10
    assert len(mismatches(RAMP, codes)) > 100


def test_switch_error_is_taken_at_each_side_input():
    params = ideal_params()
    params.update(sw_p_0=1.5e-3, sw_p_1=4e-3, sw_p_2=-6e-3, sw_p_3=5e-3)
    params.update(sw_n_0=0.5e-3, sw_n_1=2e-3, sw_n_2=3e-3, sw_n_3=-4e-3)
    inputs = differential(RAMP)
    codes = convert(params, inputs)

    def sampled(vin, side):
        return vin + sum(params[f"sw_{side}_{power}"] * vin**power for power in range(4))

    held = [sampled(vinp, "p") - sampled(vinn, "n") for vinp, vinn in inputs]
    assert mismatches(held, codes) == []
    assert len(mismatches(RAMP, codes)) > len(RAMP) / 2


@pytest.mark.parametrize("sign", [1, -1], ids=["lag", "lead"])
def test_switch_slope_term_is_taken_at_each_side_slope(sign):
    params = ideal_params()
    params.update(sw_p_slope_0=sign * -2e-9, sw_p_slope_1=sign * -1.5e-9, sw_p_slope_2=sign * 0.5e-9)
    params.update(sw_n_slope_0=sign * -1e-9, sw_n_slope_1=sign * 1e-9, sw_n_slope_2=sign * -0.8e-9)
    slope = 2e6
    inputs = [(vinp, vinn, slope, -slope) for vinp, vinn in differential(RAMP)]
    codes = convert(params, inputs)

    def sampled(vin, rate, side):
        return vin + rate * sum(params[f"sw_{side}_slope_{power}"] * vin**power for power in range(3))

    held = [sampled(vinp, slope_p, "p") - sampled(vinn, slope_n, "n") for vinp, vinn, slope_p, slope_n in inputs]
    assert mismatches(held, codes) == []
    assert len(mismatches(RAMP, codes)) > len(RAMP) / 2
    assert convert(params, differential(RAMP)) == convert(ideal_params(), differential(RAMP))


@pytest.mark.parametrize("plain", [False, True], ids=["crs", "plain"])
def test_bisection_finds_the_ideal_core_transitions(plain, tmp_path):
    gain, offset = 1.012, 2.0
    levels, bracket = model_bench.transitions(ideal_params(gain=gain, offset_lsb=offset), plain, tmp_path)
    expected = (np.arange(1, 1024) - 512 - offset) * LSB_V / gain
    lsb = LSB_V / gain
    print(f"bracket {bracket / lsb:.4f} LSB, largest error {np.max(np.abs(levels - expected)) / lsb:.4f} LSB")
    assert bracket / lsb <= 1 / 32
    assert np.max(np.abs(levels - expected)) <= bracket / 2 + 1e-9
    result = transition_linearity(levels)
    assert result["lsb"] == pytest.approx(lsb, rel=1e-4)
    assert result["max_dnl_lsb"] < 2 * bracket / lsb
    assert result["missing_codes"] == []


def test_bisection_finds_a_mismatched_array_transitions(tmp_path):
    weights, params = mismatched(12)
    levels, bracket = model_bench.transitions(params, False, tmp_path)

    # check each level against the switching model half a bracket either side
    below = [switching_code(level - bracket / 2 - 1e-9, weights["p"], weights["n"])[0] for level in levels]
    above = [switching_code(level + bracket / 2 + 1e-9, weights["p"], weights["n"])[0] for level in levels]
    edges = np.arange(1, 1024)
    assert np.all(np.array(below) < edges) and np.all(np.array(above) >= edges)
    assert transition_linearity(levels)["max_dnl_lsb"] > 0.1


def test_input_line_of_three_values_raises():
    with pytest.raises(RecordError):
        convert(ideal_params(), [(0.6, 0.5, 1e6)])


def test_offset_follows_the_common_mode():
    params = ideal_params()
    params.update(vos_0=-1.0 * LSB_V, vos_1=0.0, vos_2=3.0 * LSB_V)
    for common, offset in ((0.5, 1.0), (0.55, 0.0), (0.6, -3.0), (0.525, 0.75)):
        codes = convert(params, differential(RAMP, common))
        assert mismatches(RAMP, codes, offset=offset, tie=0.1) == [], f"common mode {common} V"


def test_same_seed_same_codes():
    inputs = differential(RAMP)
    first = convert(noisy_params(), inputs, seed=3)
    assert convert(noisy_params(), inputs, seed=3) == first
    other = convert(noisy_params(), inputs, seed=4)
    assert sum(a != b for a, b in zip(first, other)) > 100
    assert len(mismatches(RAMP, first, 1.004, 0.3)) > 100


def test_noise_off_removes_every_random_term():
    inputs = differential(RAMP)
    quiet = convert(noisy_params(), inputs, seed=3, noise=False)
    assert convert(noisy_params(), inputs, seed=4, noise=False) == quiet
    assert mismatches(RAMP, quiet, 1.004, 0.3) == []


@pytest.mark.parametrize("change", ["missing", "unknown"])
def test_bad_parameter_file_raises(change):
    params = ideal_params()
    if change == "missing":
        del params["g_n_42"]
    else:
        params["g_p_43"] = 0.0
    with pytest.raises(RecordError, match="g_n_42" if change == "missing" else "g_p_43"):
        convert(params, differential(RAMP[:10]))


def test_missing_binary_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(model_run, "BINARY", tmp_path / "sar_model")
    with pytest.raises(RecordError):
        convert(ideal_params(), differential(RAMP[:10]))
