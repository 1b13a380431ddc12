"""Step-by-step read of one conversion"""

import sys

from . import records
from .dc_post import CTL
from .frames import value_at

WEIGHTS = [1, 2, 4, 8, 16, 32, 64, 1, 1, 2, 4, 8, 16, 32, 64, 1, 1, 2, 4, 8, 16, 32, 64, 128]
COLUMNS = ["smp", "cmp_clk", "cmp_p", "top_p", "top_n", *CTL]
DECISIONS = 10
CLOCK_PERIOD = 31.25e-9
FIRST_DECISION_CYCLE = 5


def read_steps(table, supply, frame_start, clock_period, frame, lsb=2.0 / 1024):
    """Return one entry a decision: the decision, the parts moved after it and the top-plate step in LSB.

    The decision of cycle 5 + k is taken on the rising edge that ends it, and the array then settles for half a cycle
    while the comparator resets. The top plates are read late in the reset half cycles before and after that edge, so
    that neither reading carries the comparator's kickback.
    """
    threshold = supply / 2
    time = table["time"]
    steps = []
    for k in range(DECISIONS):
        capture = frame_start + (frame * 16 + FIRST_DECISION_CYCLE + k + 1) * clock_period
        before, after = capture - clock_period / 2 - 0.5e-9, capture + clock_period / 2 - 0.5e-9

        # decision and the parts that moved
        decision = value_at(time, table["cmp_p"], capture - 0.5e-9) > threshold
        moved = []
        for name in CTL:
            was = value_at(time, table[name], before) > threshold
            now = value_at(time, table[name], after) > threshold
            if was != now:
                side, index = name[4], int(name[5:])
                moved.append((side, index, +1 if now else -1))

        # differential top-plate step against the weight that was moved
        difference = [value_at(time, table["top_p"], when) - value_at(time, table["top_n"], when) for when in (before, after)]
        weight = sum(WEIGHTS[index] * direction * (1 if side == "p" else -1) for side, index, direction in moved)
        steps.append({
            "decision": int(decision),
            "moved": moved,
            "step_lsb": (difference[1] - difference[0]) / lsb,
            "weight": weight,
            "toward_zero": not moved or (difference[1] - difference[0]) * (1 if decision else -1) < 0,
        })
    return steps


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: python3 -m sar_analysis.steps WRDATA_FILE SUPPLY FRAME_START FRAME")
    path, supply, start, frame = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), int(sys.argv[4])
    table = records.read_table(path, COLUMNS)
    print(f"reading frame {frame} of {path}")
    print("| step | decision | parts moved | top step (LSB) | weight moved (units) |")
    print("|---|---|---|---|---|")
    steps = read_steps(table, supply, start, CLOCK_PERIOD, frame)
    for number, step in enumerate(steps, 1):
        parts = " ".join(f"{side}{index}{'+' if direction > 0 else '-'}" for side, index, direction in step["moved"])
        print(f"| {number} | {'p' if step['decision'] else 'n'} higher | {parts or 'none'} | {step['step_lsb']:.2f} | {step['weight']} |")
    print(f"steps_away_from_zero = {sum(not step['toward_zero'] for step in steps)}")


if __name__ == "__main__":
    records.run(main)
