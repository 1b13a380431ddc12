"""Step read tests on a synthetic conversion"""

import pytest

from sar_analysis.records import RecordError
from sar_analysis.steps import COLUMNS, read_steps

SUPPLY = 1.2
START = 31.25e-9
CLOCK = 31.25e-9
LSB = 2.0 / 1024


def synthetic(sign=1):
    """One frame in which the p side is higher and the n side's C256 parts rise after the first decision."""
    table = {name: [] for name in ["time", *COLUMNS]}
    first_capture = START + 6 * CLOCK
    for point in range(1200):
        time = point * 0.5e-9
        raised = time >= first_capture + 1e-9
        table["time"].append(time)
        table["cmp_p"].append(SUPPLY)
        table["top_p"].append(0.8)
        table["top_n"].append(0.3 + (sign * 256 * LSB if raised else 0.0))
        for name in COLUMNS:
            if name.startswith("ctl_"):
                index = int(name[5:])
                table[name].append(SUPPLY if raised and name[4] == "n" and index >= 15 else 0.0)
        for name in ("smp", "cmp_clk"):
            table[name].append(0.0)
    return table


def test_first_step_moves_the_lower_side_by_its_weight():
    print("reading a synthetic C256 step")
    first = read_steps(synthetic(), SUPPLY, START, CLOCK, 0)[0]
    assert first["decision"] == 1
    assert [(side, index) for side, index, _ in first["moved"]] == [("n", index) for index in range(15, 24)]
    assert first["weight"] == -256
    assert first["step_lsb"] == pytest.approx(-256, abs=0.01)
    assert first["toward_zero"]


def test_a_step_the_wrong_way_is_flagged():
    first = read_steps(synthetic(sign=-1), SUPPLY, START, CLOCK, 0)[0]
    assert first["step_lsb"] == pytest.approx(256, abs=0.01)
    assert not first["toward_zero"]


def test_a_frame_outside_the_record_fails():
    with pytest.raises(RecordError):
        read_steps(synthetic(), SUPPLY, START, CLOCK, 3)
