"""Distortion of the sampled sine of the bootstrap switches"""

from . import records
from .harmonics import harmonics

FRAMES = 40


def analyse(figures):
    samples = [records.need(figures, f"sample_{frame}") for frame in range(FRAMES)]
    if any(abs(value) > 1.5 for value in samples):
        raise records.RecordError("a sample lies outside the input range, so a measure failed")
    cycles = round(records.need(figures, "fin_hz") * records.need(figures, "frame_s") * FRAMES)
    return harmonics(samples, cycles)


def main():
    folder = records.run_folder()
    print("reading", folder / "run.log")
    figures = records.read_figures(folder / "run.log")
    for name, value in analyse(figures).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {records.need(figures, 'total_analysis_time'):.6g}")


if __name__ == "__main__":
    records.run(main)
