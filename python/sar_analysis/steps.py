"""Step-by-step read of one conversion"""

import sys

from . import records
from .dc_post import CLOCK_PERIOD, COLUMNS, CTL
from .frames import value_at
from .parts import UNITS, is_reversal, name

DECISIONS = 10
FIRST_DECISION_CYCLE = 5


def read_steps(table, supply, frame_start, clock_period, frame, lsb=2.0 / 1024):
    """Return one entry a decision: the decision, the parts moved after it, the top-plate step and common mode.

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
        for column, index in CTL.items():
            was = value_at(time, table[column], before) > threshold
            now = value_at(time, table[column], after) > threshold
            if was != now:
                moved.append((column[4], index, +1 if now else -1))

        # differential top-plate step against the weight that was moved
        top_p = [value_at(time, table["top_p"], when) for when in (before, after)]
        top_n = [value_at(time, table["top_n"], when) for when in (before, after)]
        weight = sum(UNITS[index] * direction * (1 if side == "p" else -1) for side, index, direction in moved)
        step = ((top_p[1] - top_n[1]) - (top_p[0] - top_n[0])) / lsb
        steps.append({
            "decision": int(decision),
            "moved": moved,
            "step_lsb": step,
            "weight": weight,
            "common_mode": (top_p[0] + top_n[0]) / 2,
            "reversals": sum(is_reversal(index, direction > 0) for _, index, direction in moved),
            "toward_zero": not moved or step * (1 if decision else -1) < 0,
        })
    return steps


def describe(side, index, direction):
    """A moved part as the table shows it, such as p.C256b.7+ or n.C64a- (r marks a reversal)."""
    mark = "r" if is_reversal(index, direction > 0) else ""
    return f"{side}.{name(index)}{'+' if direction > 0 else '-'}{mark}"


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: python3 -m sar_analysis.steps RECORD SUPPLY FRAME_START FRAME")
    path, supply, start, frame = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), int(sys.argv[4])
    table = records.read_table(path, COLUMNS)
    print(f"reading frame {frame} of {path}")
    print("| step | decision | parts moved | top step (LSB) | weight moved (units) | common mode (mV) |")
    print("|---|---|---|---|---|---|")
    steps = read_steps(table, supply, start, CLOCK_PERIOD, frame)
    for number, step in enumerate(steps, 1):
        parts = " ".join(describe(*move) for move in step["moved"])
        print(
            f"| {number} | {'p' if step['decision'] else 'n'} higher | {parts or 'none'} | {step['step_lsb']:.2f} "
            f"| {step['weight']} | {1e3 * step['common_mode']:.1f} |"
        )
    print(f"steps_away_from_zero = {sum(not step['toward_zero'] for step in steps)}")
    print(f"reversals = {sum(step['reversals'] for step in steps)}")


if __name__ == "__main__":
    records.run(main)
