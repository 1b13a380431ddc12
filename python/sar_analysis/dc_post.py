"""Figures of the DC full transient"""

from . import records
from .frames import codes_at_valid, reversals
from .linearity import best_fit, ideal_code

FRAMES = 8
WINDOW_LSB = 32
CTL = [f"ctl_{side}{index}" for side in "pn" for index in range(24)]
COLUMNS = ["smp", "valid", *(f"code{bit}" for bit in range(10)), *CTL]


def analyse(figures, table):
    supply = records.need(figures, "supply")
    start = records.need(figures, "frame_start")
    period = records.need(figures, "frame_period")
    inputs = [records.need(figures, f"vin_f{frame}") for frame in range(FRAMES)]
    codes = codes_at_valid(table, supply, start, period, FRAMES)

    results = {}
    for frame, code in enumerate(codes):
        results[f"code_f{frame}"] = -1 if code is None else code
    good = [frame for frame, code in enumerate(codes) if code is not None and abs(code - ideal_code(inputs[frame])) <= WINDOW_LSB]
    results["conversions"] = len(good)

    converted = [frame for frame, code in enumerate(codes) if code is not None]
    fit = best_fit([inputs[frame] for frame in converted], [codes[frame] for frame in converted])
    results |= fit
    results["reversals"] = reversals(table, supply, CTL)
    return results


def main():
    folder = records.run_folder()
    figures = records.read_figures(folder / "run.log")
    table = records.read_table(folder / "dc_logic.txt", COLUMNS)

    # report what the run measured
    print("reading", folder / "dc_logic.txt")
    for name, value in analyse(figures, table).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {records.need(figures, 'total_analysis_time'):.6g}")


if __name__ == "__main__":
    records.run(main)
