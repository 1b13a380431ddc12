"""Worst terminal voltages of the bootstrap switches"""

from . import records
from .stress import read_raw, read_subcircuit, worst_pairs

CELL = "sar_bootstrap"
INSTANCES = {
    "xdut_p": ["vdd", "vss", "smp", "vinp", "outp"],
    "xdut_n": ["vdd", "vss", "smp", "vinn", "outn"],
}
RUNS = ["stress_200", "stress_1m"]
SHOWN = 12


def analyse(folder):
    ports, devices = read_subcircuit((folder / "cells.spice").read_text(), CELL)
    results = []
    for run in RUNS:
        print("reading", folder / run)
        plot = read_raw(folder / run)[0]
        for instance, connections in INSTANCES.items():
            for excess, span, time, device, pair in worst_pairs(plot, instance, ports, connections, devices):
                results.append((excess, span, time, device, pair, run))
    results.sort(reverse=True)
    return len(devices), results


def main():
    folder = records.run_folder()
    count, results = analyse(folder)

    # list the pairs nearest the supply, each once
    print(f"checked {count} devices of {CELL} in {len(INSTANCES)} instances, {len(results)} terminal pairs")
    shown = set()
    for excess, span, time, device, pair, run in results:
        if (device, pair) in shown:
            continue
        shown.add((device, pair))
        print(f"  {device} {pair}: {span:.4f} V at {time * 1e9:.3f} ns, {excess * 1e3:+.2f} mV from vdd, {run}")
        if len(shown) == SHOWN:
            break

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
