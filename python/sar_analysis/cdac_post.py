"""DNL of the switching sequence with the part weights of the drawn array"""

import math

from . import records
from .parts import COUNT, UNITS
from .switching import dnl


def check_weights(weights):
    """Refuse a weight list that is short, unsigned or unlike the part table."""
    if len(weights) != COUNT:
        raise records.RecordError(f"{len(weights)} part weights where {COUNT} were expected")
    for index, (weight, units) in enumerate(zip(weights, UNITS)):
        if not math.isfinite(weight) or weight <= 0:
            raise records.RecordError(f"part {index} weighs {weight} units")
        if abs(weight - units) > 0.5 * units:
            raise records.RecordError(f"part {index} weighs {weight:.4g} units against {units} in the part table")


def main():
    figures = records.read_figures(records.run_folder() / "run.log")
    weights = [records.need(figures, f"weight{index}") for index in range(COUNT)]
    check_weights(weights)

    # report the largest DNL and the parts furthest from the table
    values = dnl(weights)
    errors = sorted(range(COUNT), key=lambda index: -abs(weights[index] - UNITS[index]))
    for index in errors[:3]:
        print(f"part {index}: {weights[index]:.4f} units against {UNITS[index]}")
    print(f"dnl_lsb = {max(abs(value) for value in values):.6g}")
    print(f"weight_error_max = {max(abs(w - u) for w, u in zip(weights, UNITS)):.6g}")


if __name__ == "__main__":
    records.run(main)
