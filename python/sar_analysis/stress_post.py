"""Worst terminal voltages of the bootstrap switches"""

from bisect import bisect_left

from . import records
from .stress import read_raw, read_subcircuit, worst_pairs

CELL = "sar_bootstrap"
INSTANCES = {
    "xadc.xboot_p": ["vdd", "0", "smp", "vinp", "xadc.top_p"],
    "xadc.xboot_n": ["vdd", "0", "smp", "vinn", "xadc.top_n"],
}
# each state of the run and the frame whose input starts it
STATES = [("powerup", 0), ("sine_200", 1), ("sine_0", 3), ("rails", 5), ("reset", 9)]
SHOWN = 3


def split(plot, starts):
    """Cut a record into one piece a state, each from its start time to the next."""
    time = plot["time"]
    edges = [bisect_left(time, start) for start in starts] + [len(time)]
    edges[0] = 0
    return [{name: values[edges[index]:edges[index + 1]] for name, values in plot.items()}
            for index in range(len(starts))]


def analyse(folder):
    ports, devices = read_subcircuit((folder / "cells.spice").read_text(), CELL)
    figures = records.read_figures(folder / "run.log")
    first = records.need(figures, "frame_start")
    period = records.need(figures, "frame_period")
    move = records.need(figures, "input_move")
    print("reading", folder / "stress")
    plot = read_raw(folder / "stress")[0]
    starts = [first + frame * period - move for _, frame in STATES]
    results = []
    for (state, _), piece in zip(STATES, split(plot, starts)):
        if len(piece["time"]) < 2:
            raise records.RecordError(f"the record holds no time of the state {state}")
        for instance, connections in INSTANCES.items():
            for excess, span, time, device, pair in worst_pairs(piece, instance, ports, connections, devices):
                results.append((excess, span, time, device, pair, state))
    results.sort(reverse=True)
    return len(devices), results


def worst_by_device(results):
    """Return the worst pair of each device instance, nearest vdd first."""
    worst = {}
    for result in results:
        device = result[3]
        if device not in worst or result[0] > worst[device][0]:
            worst[device] = result
    return sorted(worst.values(), reverse=True)


def main():
    folder = records.run_folder()
    count, results = analyse(folder)

    # list the worst pair of every device
    print(f"checked {count} devices of {CELL} in {len(INSTANCES)} instances over {len(STATES)} states, "
          f"{len(results)} terminal pairs")
    for excess, span, time, device, pair, state in worst_by_device(results):
        print(f"  {device} {pair}: {span:.4f} V at {time * 1e9:.3f} ns, {excess * 1e3:+.2f} mV from vdd, {state}")

    # list the three devices nearest vdd in each state
    for state, _ in STATES:
        print(f"  {state}:")
        for excess, span, time, device, pair, _ in worst_by_device([r for r in results if r[5] == state])[:SHOWN]:
            print(f"    {device} {pair}: {span:.4f} V at {time * 1e9:.3f} ns, {excess * 1e3:+.2f} mV from vdd")

    # report the worst of each kind
    def worst(kinds):
        return max(span for _, span, _, _, pair, _ in results if set(pair) in kinds)

    print(f"worst_vgs_v = {worst([set('gs')]):.6g}")
    print(f"worst_vgd_v = {worst([set('gd')]):.6g}")
    print(f"worst_vds_v = {worst([set('ds')]):.6g}")
    print(f"worst_bulk_v = {worst([set('gb'), set('db'), set('sb')]):.6g}")
    print(f"over_vdd_mv = {results[0][0] * 1e3:.6g}")


if __name__ == "__main__":
    records.run(main)
