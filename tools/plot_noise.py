#!/usr/bin/env python3
"""Comparator noise against common mode"""

import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sar_analysis import records  # noqa: E402
from sar_analysis.decks import ngspice_error  # noqa: E402
from sar_analysis.noise import integrated_sigma  # noqa: E402
from sar_analysis.noise_post import COMMON_MODES as CI_TAGS  # noqa: E402

LIMITS = ROOT / "signoff" / "sar_adc.limits.toml"
FIGURE = "comparator_noise.noise_uv"
COLOURS = {"tt": "#2e5fa8", "ss_cold": "#3a9a4a", "ff_hot": "#c0392b"}


def noise_limit():
    """The row's limit in uV rms, as the limits file gives it."""
    specs = tomllib.loads(LIMITS.read_text()).get("spec", [])
    rows = [spec for spec in specs if spec.get("figure") == FIGURE]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SystemExit(f"plot_noise: {LIMITS} has no single row with a max on {FIGURE}")
    return float(rows[0]["max"])


def set_line(lines, variable, value):
    """Give one control variable of an assembled deck a new value; the deck must set it exactly once."""
    found = [number for number, line in enumerate(lines) if line.strip().startswith(f"set {variable} =")]
    if len(found) != 1:
        raise SystemExit(f"plot_noise: the deck sets {variable} {len(found)} times, not once")
    lines[found[0]] = f"set {variable} = {value}"


def sweep(run, corner, tags):
    """Run the deck that signoff assembled for this corner again at every common mode in tags (mV)."""
    run = run.resolve()
    leaf = run / "spec" / "comparator_noise" / corner
    deck = leaf / "run.sp"
    init = run / "spice" / ".spiceinit"
    for path in (deck, init):
        if not path.is_file():
            raise SystemExit(f"plot_noise: {path} does not exist; run the comparator_noise bench at {corner} first")
    print(f"plot_noise: reading {deck}")

    # swap the common-mode list, and point relative includes at the run folder
    lines = deck.read_text().splitlines()
    set_line(lines, "cmtags", "( " + " ".join(f'"{tag}"' for tag in tags) + " )")
    set_line(lines, "cmscale", "1000")
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            lines[number] = f".include {(leaf / words[1]).resolve()}"

    # run it beside the bench, with the run's own ngspice settings (one thread)
    folder = run / "sweep"
    folder.mkdir(exist_ok=True)
    path = folder / "sweep.sp"
    path.write_text("\n".join(lines) + "\n")
    log = folder / "sweep.log"
    print(f"plot_noise: running {path} at {len(tags)} common modes", flush=True)
    with log.open("w") as output:
        code = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=os.environ | {"HOME": str(init.parent)}).returncode
    if code != 0:
        raise SystemExit(f"plot_noise: ngspice exited with {code}; see {log}")
    if error := ngspice_error(log.read_text(errors="replace")):
        raise SystemExit(f"plot_noise: {error}; see {log}")

    # integrate each density as the post script does
    figures = records.read_figures(log)
    noise = {}
    for tag in tags:
        if f"density_cm{tag}" not in figures:
            raise SystemExit(f"plot_noise: no density at {tag} mV, {corner}: the frozen state was not reached")
        density = records.need(figures, f"density_cm{tag}")
        t_int = records.need(figures, f"tint_cm{tag}")
        latch = records.need(figures, f"latch_cm{tag}")
        noise[int(tag) / 1000] = 1e6 * integrated_sigma(density, t_int, latch)
    return noise


def bench_points(run, corner):
    """The three common modes that the CI bench prints, from its post script."""
    figures = records.read_figures(run / "spec" / "comparator_noise" / corner / "post.log")
    return {int(tag[2:]) / 100: records.need(figures, f"noise_uv_{tag}") for tag in CI_TAGS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="folder with one comparator_noise run a corner, as RUN/CORNER")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--from-mv", type=int, default=400)
    parser.add_argument("--to-mv", type=int, default=700)
    parser.add_argument("--step-mv", type=int, default=25)
    args = parser.parse_args()
    tags = [f"{mv:03d}" for mv in range(args.from_mv, args.to_mv + 1, args.step_mv)]
    limit = noise_limit()

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    worst = []
    for corner in args.corners:
        run = args.run / corner
        noise = sweep(run, corner, tags)
        bench = bench_points(run, corner)

        # check that the sweep gives the bench's own figures at its three common modes
        for volts, value in bench.items():
            swept = noise.get(volts)
            print(f"plot_noise: {corner} at {volts:.2f} V: bench {value:.2f} uV, sweep "
                  + ("none" if swept is None else f"{swept:.2f} uV"))
            if swept is not None and abs(swept - value) > 0.01 + 1e-4 * value:
                raise SystemExit(f"plot_noise: the sweep differs from the bench at {corner}, {volts} V")

        peak = max(noise, key=noise.get)
        worst.append((noise[peak], corner, peak))
        print(f"plot_noise: {corner}: " + ", ".join(f"{volts:.3f} V {value:.1f}" for volts, value in noise.items())
              + f" uV rms; worst {noise[peak]:.1f} uV at {peak:.3f} V")
        colour = COLOURS.get(corner)
        axes.plot(list(noise), list(noise.values()), ".-", color=colour, label=corner)
        axes.plot(list(bench), list(bench.values()), "o", mfc="none", color=colour, ms=8)

    axes.axhline(limit, color="k", linestyle="--", linewidth=1, label=f"limit {limit:g} uV rms")
    axes.plot([], [], "o", mfc="none", color="grey", label="bench's own common modes")
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("input-referred noise (uV rms)")
    axes.set_ylim(0, 1.1 * limit)
    axes.set_title(f"Comparator noise, schematic, estimate from .noise, comparator_noise deck swept ({args.run})",
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.output, metadata={"Description": f"generated by tools/plot_noise.py from {args.run}"})
    value, corner, volts = max(worst)
    print(f"plot_noise: wrote {args.output}, worst {value:.1f} uV rms at {corner}, {volts:.3f} V (limit {limit:g})")


if __name__ == "__main__":
    main()
