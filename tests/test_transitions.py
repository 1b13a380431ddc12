"""Transition-level linearity tests"""

import numpy as np
import pytest

from sar_analysis import LSB_V
from sar_analysis.density import find_transitions, transition_linearity
from sar_analysis.records import RecordError

CODE = np.arange(1, 1024)
IDEAL = CODE - 512.0
RAMP = (-1.03, 1.03, 2048, 5)


def moved(changes, levels=IDEAL):
    """Ideal transitions in LSB with {code: shift} applied to the transition into each code."""
    levels = levels.copy()
    for code, shift in changes.items():
        levels[code - 1] += shift
    return levels


def test_ideal_transitions_have_no_error():
    result = transition_linearity(IDEAL * LSB_V)
    assert np.nanmax(np.abs(result["dnl_lsb"])) < 1e-9
    assert np.nanmax(np.abs(result["inl_lsb"])) < 1e-9
    assert result["missing_codes"] == []
    assert result["lsb"] == pytest.approx(LSB_V)


def test_end_codes_carry_no_figure():
    result = transition_linearity(IDEAL)
    assert np.isnan(result["dnl_lsb"][0]) and np.isnan(result["dnl_lsb"][1023])
    assert np.isnan(result["inl_lsb"][0])
    assert not np.any(np.isnan(result["dnl_lsb"][1:1023])) and not np.any(np.isnan(result["inl_lsb"][1:]))


def test_narrow_and_wide_codes():
    # code 300 ends half an LSB early and code 700 ends half an LSB late
    result = transition_linearity(moved({301: -0.5, 701: 0.5}))
    dnl = result["dnl_lsb"]
    assert dnl[300] == pytest.approx(-0.5, abs=1e-9)
    assert dnl[301] == pytest.approx(0.5, abs=1e-9)
    assert dnl[700] == pytest.approx(0.5, abs=1e-9)
    assert dnl[701] == pytest.approx(-0.5, abs=1e-9)
    assert dnl[299] == pytest.approx(0, abs=1e-9) and dnl[702] == pytest.approx(0, abs=1e-9)
    assert result["missing_codes"] == []


@pytest.mark.parametrize("shift", [0.3, -0.3], ids=["late", "early"])
def test_moved_transition_gives_inl_of_its_sign(shift):
    result = transition_linearity(moved({400: shift}))
    assert result["inl_lsb"][400] == pytest.approx(shift, abs=0.002)
    assert result["inl_lsb"][399] == pytest.approx(0, abs=0.002)
    assert result["dnl_lsb"][399] == pytest.approx(shift, abs=1e-9)
    assert result["dnl_lsb"][400] == pytest.approx(-shift, abs=1e-9)
    assert result["max_inl_lsb"] == pytest.approx(abs(shift), abs=0.002)


@pytest.mark.parametrize("first, second", [(0.7, -0.4), (-0.7, 0.4)])
def test_worst_dnl_is_the_largest_of_either_sign(first, second):
    result = transition_linearity(moved({201: first, 601: second}))
    assert result["max_dnl_lsb"] == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("gain, offset", [(1.012, 2.0), (0.995, -1.5)])
def test_gain_and_offset_are_removed(gain, offset):
    bow = 1.5 * (1 - (IDEAL / 511) ** 2)
    result = transition_linearity(((IDEAL + bow) * gain + offset) * LSB_V)

    # a symmetric bow has no best-fit slope, so only its mean comes off
    expected = bow - 1.5 * (1 - 512 / 1533)
    assert np.max(np.abs(result["inl_lsb"][1:] - expected)) < 1e-6
    assert result["lsb"] == pytest.approx(gain * LSB_V)

    plain = transition_linearity((IDEAL * gain + offset) * LSB_V)
    assert plain["max_dnl_lsb"] < 1e-9 and plain["max_inl_lsb"] < 1e-9


def test_missing_code_where_two_transitions_meet():
    result = transition_linearity(moved({501: 1.0}))
    assert result["missing_codes"] == [501]
    assert result["dnl_lsb"][500] == pytest.approx(1.0, abs=1e-9)
    assert result["dnl_lsb"][501] == pytest.approx(-1.0, abs=1e-9)
    assert result["max_dnl_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_transition_above_its_successor_is_a_missing_code():
    result = transition_linearity(moved({801: 1.4}))
    assert result["missing_codes"] == [801]
    assert result["dnl_lsb"][800] == pytest.approx(1.4, abs=1e-9)
    assert result["dnl_lsb"][801] == pytest.approx(-1.4, abs=1e-9)
    assert result["max_dnl_lsb"] == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("levels", [
    IDEAL[:-1],
    np.append(IDEAL, 512.0),
    np.array([]),
    IDEAL.reshape(3, 341),
    moved({100: np.nan}),
    moved({1023: np.inf}),
    ["x"] * 1023,
    np.full(1023, 3.0),
    IDEAL[::-1].copy(),
], ids=["short", "long", "empty", "table", "nan", "inf", "text", "flat", "falling"])
def test_unusable_transitions_fail(levels):
    with pytest.raises(RecordError):
        transition_linearity(levels)


def stand_in(levels, calls=None):
    """A converter with the given transition levels in volts: the code is the number of levels at or below the
    input, which ties a level to the code above it."""
    def convert(inputs):
        if calls is not None:
            calls.append(len(inputs))
        return np.searchsorted(levels, inputs, side="right")
    return convert


def drawn_levels(seed=3, gain=1.02, offset=1.7):
    """Transitions in volts with a spread of 0.1 LSB about a line of the given gain and offset."""
    rng = np.random.default_rng(seed)
    return (IDEAL + 0.1 * rng.standard_normal(IDEAL.size)) * LSB_V / gain - offset * LSB_V / gain


def test_bisection_resolves_every_transition():
    levels = drawn_levels()
    calls = []
    found, bracket = find_transitions(stand_in(levels, calls), *RAMP)
    lsb = transition_linearity(levels)["lsb"]
    print(f"bracket {bracket / lsb:.4f} LSB, largest error {np.max(np.abs(found - levels)) / lsb:.4f} LSB")
    assert bracket / lsb <= 1 / 32
    assert np.max(np.abs(found - levels)) <= bracket / 2 * (1 + 1e-9)

    # the coarse ramp first, then one batch of all 1023 middles a round
    assert calls == [2048] + [1023] * 5

    exact = transition_linearity(levels)
    result = transition_linearity(found)
    assert np.nanmax(np.abs(result["dnl_lsb"] - exact["dnl_lsb"])) <= 2 * bracket / lsb
    assert np.nanmax(np.abs(result["inl_lsb"] - exact["inl_lsb"])) <= 2 * bracket / lsb


def test_each_round_halves_the_bracket():
    levels = drawn_levels(seed=4)
    coarse, wide = find_transitions(stand_in(levels), -1.03, 1.03, 2048, 4)
    fine, narrow = find_transitions(stand_in(levels), -1.03, 1.03, 2048, 6)
    assert wide == pytest.approx(4 * narrow)
    assert wide == pytest.approx(2.06 / 2047 / 16)
    assert np.max(np.abs(fine - levels)) <= narrow / 2 * (1 + 1e-9)
    assert np.max(np.abs(coarse - levels)) > narrow / 2


def test_bisection_finds_a_missing_code():
    levels = drawn_levels(seed=5)
    levels[600] = levels[599] = (levels[598] + levels[601]) / 2
    found, _ = find_transitions(stand_in(levels), *RAMP)
    assert transition_linearity(found)["missing_codes"] == [600]


def test_non_monotonic_converter_does_not_stop_the_search():
    levels = IDEAL * LSB_V
    monotonic = stand_in(levels)
    bump = levels[499] - 0.6 * LSB_V

    def bumped(inputs):
        # 0.6 LSB below the transition into code 500 the code jumps to 505, then falls back to 499
        codes = monotonic(inputs)
        return np.where((inputs >= bump) & (inputs < levels[499]), 505, codes)

    found, bracket = find_transitions(bumped, *RAMP)
    result = transition_linearity(found)
    print(f"missing codes {result['missing_codes']}, worst DNL {result['max_dnl_lsb']:.3f} LSB")
    assert np.max(np.abs(found[499:505] - bump)) <= bracket / 2 * (1 + 1e-9)
    assert np.max(np.abs(np.delete(found - levels, range(499, 505)))) <= bracket / 2 * (1 + 1e-9)
    assert result["missing_codes"] == [500, 501, 502, 503, 504]
    assert result["dnl_lsb"][499] == pytest.approx(-0.6, abs=0.05)
    assert result["dnl_lsb"][505] == pytest.approx(5.6, abs=0.05)


@pytest.mark.parametrize("low, high", [(-0.9, 1.03), (-1.03, 0.9)], ids=["bottom", "top"])
def test_ramp_short_of_the_range_fails(low, high):
    with pytest.raises(RecordError):
        find_transitions(stand_in(drawn_levels()), low, high, 2048, 5)


@pytest.mark.parametrize("fault", ["short", "out_of_range", "fraction"])
def test_garbled_converter_output_fails(fault):
    convert = stand_in(drawn_levels())

    def garbled(inputs):
        codes = convert(inputs)
        if fault == "short":
            return codes[:-1]
        if fault == "out_of_range":
            return np.where(codes == 1023, 1024, codes)
        return codes + 0.5

    with pytest.raises(RecordError):
        find_transitions(garbled, *RAMP)
