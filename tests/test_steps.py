"""Step read tests on a synthetic conversion"""

import pytest

from sar_analysis.parts import C256A, C256B, SAMPLED_HIGH
from sar_analysis.records import RecordError
from sar_analysis.steps import COLUMNS, describe, read_steps

SUPPLY = 1.2
START = 31.25e-9
CLOCK = 31.25e-9
LSB = 2.0 / 1024


def synthetic(sign=1, reverse=False):
    """One frame in which the p side is higher: after the first decision p lowers C256a and n raises C256b.

    With reverse, the second decision finds n higher, and the n side's C256b.7 part returns to vss after it, a
    reversal of 64 units.
    """
    table = {name: [] for name in ["time", *COLUMNS]}
    first_capture = START + 6 * CLOCK
    second_capture = first_capture + CLOCK
    for point in range(1200):
        time = point * 0.5e-9
        moved = time >= first_capture + 1e-9
        back = reverse and time >= second_capture + 1e-9
        table["time"].append(time)
        table["cmp_p"].append(SUPPLY if not reverse or time < second_capture - 10e-9 else 0.0)
        table["top_p"].append(0.80 - (sign * 128 * LSB if moved else 0.0))
        table["top_n"].append(0.30 + (sign * 128 * LSB if moved else 0.0) - (64 * LSB if back else 0.0))
        for name in COLUMNS:
            if name.startswith("ctl_"):
                side, index = name[4], int(name[5:])
                high = index in SAMPLED_HIGH
                if moved and side == "p" and index in C256A:
                    high = False
                if moved and side == "n" and index in C256B:
                    high = not (back and index == C256B[-1])
                table[name].append(SUPPLY if high else 0.0)
        for name in ("smp", "cmp_clk", "valid", *(f"code{bit}" for bit in range(10))):
            table[name].append(0.0)
    return table


def test_first_step_moves_both_sides_by_half_the_weight():
    print("reading a synthetic C256 step")
    first = read_steps(synthetic(), SUPPLY, START, CLOCK, 0)[0]
    assert first["decision"] == 1
    assert sorted((side, index) for side, index, _ in first["moved"]) == sorted(
        [("n", index) for index in C256B] + [("p", index) for index in C256A])
    assert first["weight"] == -256
    assert first["step_lsb"] == pytest.approx(-256, abs=0.01)
    assert first["reversals"] == 0
    assert first["toward_zero"]


def test_a_part_moved_back_is_a_reversal():
    second = read_steps(synthetic(reverse=True), SUPPLY, START, CLOCK, 0)[1]
    assert second["decision"] == 0
    assert second["moved"] == [("n", C256B[-1], -1)]
    assert second["weight"] == 64
    assert second["reversals"] == 1
    assert describe("n", C256B[-1], -1) == "n.C256b.7-r"


def test_a_step_the_wrong_way_is_flagged():
    first = read_steps(synthetic(sign=-1), SUPPLY, START, CLOCK, 0)[0]
    assert first["step_lsb"] == pytest.approx(256, abs=0.01)
    assert not first["toward_zero"]


def test_a_frame_outside_the_record_fails():
    with pytest.raises(RecordError):
        read_steps(synthetic(), SUPPLY, START, CLOCK, 3)
