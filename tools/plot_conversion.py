#!/usr/bin/env python3
"""Top plates of one conversion"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sar_analysis import records  # noqa: E402
from sar_analysis.dc_post import CLOCK_PERIOD, COLUMNS  # noqa: E402
from sar_analysis.frames import decision_instants, value_at  # noqa: E402

FRAME_START = 31.25e-9
FRAME_PERIOD = 500e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=pathlib.Path, help="dc_record.txt of a dc run")
    parser.add_argument("frame", type=int)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    # cut the frame out of the record
    print(f"plot_conversion: reading {args.record}")
    table = records.read_table(args.record, COLUMNS)
    start = FRAME_START + args.frame * FRAME_PERIOD
    points = [i for i, t in enumerate(table["time"]) if start <= t <= start + FRAME_PERIOD]
    if not points:
        raise SystemExit(f"plot_conversion: frame {args.frame} is not in the record")
    time_ns = [1e9 * (table["time"][i] - start) for i in points]
    top_p = [table["top_p"][i] for i in points]
    top_n = [table["top_n"][i] for i in points]

    # mark the common mode at each decision
    instants = decision_instants(FRAME_START, CLOCK_PERIOD, args.frame + 1)[-10:]
    modes = [(value_at(table["time"], table["top_p"], t) + value_at(table["time"], table["top_n"], t)) / 2 for t in instants]

    figure, axes = plt.subplots(figsize=(7, 3.4), dpi=100)
    axes.plot(time_ns, top_p, label="top_p", linewidth=1)
    axes.plot(time_ns, top_n, label="top_n", linewidth=1)
    axes.plot([1e9 * (t - start) for t in instants], modes, "k.", label="common mode at each decision")
    axes.set_xlabel("time in frame (ns)")
    axes.set_ylabel("V")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_conversion: wrote {args.output}, common mode {1e3 * min(modes):.1f} to {1e3 * max(modes):.1f} mV")


if __name__ == "__main__":
    main()
