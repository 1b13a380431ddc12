"""DC bench: eight conversions on the transistors, then the same inputs on the model with this run's parameters"""

import math
import resource
import time

from . import records
from .controller_power import controller_power
from .dc_post import COLUMNS, FRAMES, analyse
from .decks import BENCHES, Signoff
from .model_params import beside_transient
from .model_run import convert

CORE_FIGURES = ["core_vdd_uw", "core_vref_uw"]


def full_transient(run, log):
    """Figures of the full transient and the results of its eight conversions."""
    figures = records.read_figures(log)
    table = records.read_table(run.folder / "dc_record.txt", COLUMNS)
    return figures, analyse(figures, table)


def main():
    started = time.process_time()
    run = Signoff()

    # eight conversions on the transistors, beside the decks of the model's parameters at the same corner and seed
    measured, logs = beside_transient(run, BENCHES / "dc.sp", "dc")
    figures, results = full_transient(run, logs["dc"])
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for name in CORE_FIGURES:
        print(f"{name} = {records.need(figures, name):.6g}")

    # add the routed controller at the typical Liberty, the higher of its two readings
    controller = controller_power(run.folder / "controller_power")
    print(f"controller_shipped_uw = {controller['shipped_uw']:.6g}")
    print(f"controller_conditioned_uw = {controller['conditioned_uw']:.6g}")
    core = sum(records.need(figures, name) for name in CORE_FIGURES)
    print(f"power_uw = {core + controller['row_uw']:.6g}")
    print(f"transient_cpu_seconds = {records.need(figures, 'total_analysis_time'):.6g}")

    # the same eight inputs on the model, noise off as in the transient
    vcm = records.need(figures, "vcm_in")
    inputs = [records.need(figures, f"vin_f{frame}") for frame in range(FRAMES)]
    model = convert(measured["params"], [(vcm + v / 2, vcm - v / 2) for v in inputs], noise=False,
                    folder=run.folder / "model_run")
    pairs = [(code, int(results[f"code_f{frame}"])) for frame, code in enumerate(model)]
    for frame, (code, transistor) in enumerate(pairs):
        print(f"model_code_f{frame} = {code}")
    converted = [(code, transistor) for code, transistor in pairs if transistor >= 0]
    if len(converted) < FRAMES:
        print(f"{FRAMES - len(converted)} frames have no transistor code and are left out of the agreement")
    if not converted:
        raise records.RecordError("no frame has a transistor code to compare")
    rms = math.sqrt(sum((code - transistor) ** 2 for code, transistor in converted) / len(converted))
    print(f"model_rms_lsb = {rms:.6g}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {time.process_time() - started + children.ru_utime + children.ru_stime:.6g}")


if __name__ == "__main__":
    records.run(main)
