"""Comparator noise from the frozen-evaluation .noise run"""

from . import records
from .noise import integrated_sigma, worst

COMMON_MODES = ["cm050", "cm055", "cm060"]


def analyse(figures):
    sigmas = {}
    for mode in COMMON_MODES:
        density = records.need(figures, f"density_{mode}")
        t_int = records.need(figures, f"tint_{mode}")
        latch = records.need(figures, f"latch_{mode}")
        sigmas[f"noise_uv_{mode}"] = 1e6 * integrated_sigma(density, t_int, latch)
    return sigmas


def main():
    folder = records.run_folder()
    sigmas = analyse(records.read_figures(folder / "run.log"))

    # report each common mode, then the worst as the estimate
    for name, value in sigmas.items():
        print(f"{name} = {value:.6g}")
    name, value = worst(sigmas)
    print(f"worst at {name[len('noise_uv_'):]}, an estimate from .noise in the frozen evaluation state")
    print(f"noise_uv = {value:.6g}")


if __name__ == "__main__":
    records.run(main)
