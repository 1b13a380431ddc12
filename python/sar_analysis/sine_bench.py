"""Sine bench: eight samples of a full-scale sine on the transistors, then the same samples on the model with this
run's parameters"""

import math
import resource
import time

from . import records
from .dc_post import COLUMNS
from .decks import BENCHES, Signoff
from .model_params import beside_transient
from .model_run import convert
from .sine_post import FRAMES, analyse
from .sinefit import Clipped, fit
from .switch_error import sine_inputs


def model_inputs(figures, instants):
    """Each side's input and slope at the transistors' sampling instants, from the sine that the deck applies."""
    vcm = records.need(figures, "vcm_in")
    peak = records.need(figures, "sine_peak")
    frequency = records.need(figures, "sine_hz")
    phase = records.need(figures, "sine_phase")
    inputs_p, slopes_p = sine_inputs(instants, vcm, peak / 2, frequency, phase, 0.0)
    inputs_n, slopes_n = sine_inputs(instants, vcm, -peak / 2, frequency, phase, 0.0)
    return list(zip(inputs_p, inputs_n, slopes_p, slopes_n))


def main():
    started = time.process_time()
    run = Signoff()

    # eight samples on the transistors, beside the decks of the model's parameters at the same corner and seed
    measured, logs = beside_transient(run, BENCHES / "sine.sp", "sine")
    figures = records.read_figures(logs["sine"])
    table = records.read_table(run.folder / "sine_record.txt", COLUMNS)
    try:
        codes, instants, result = analyse(figures, table)
    except Clipped:
        raise records.RecordError("the record is clipped (code 0 or 1023), so no sine is fitted") from None
    for frame, code in enumerate(codes):
        print(f"code_f{frame} = {code}")
    print(f"amplitude_codes = {result['amplitude']:.6g}")
    print(f"error_lsb = {result['error_lsb']:.6g}")
    print(f"transient_cpu_seconds = {records.need(figures, 'total_analysis_time'):.6g}")

    # the same samples on the model, each with its slope, noise off as in the transient
    model = convert(measured["params"], model_inputs(figures, instants), noise=False, folder=run.folder / "model_run")
    for frame, code in enumerate(model):
        print(f"model_code_f{frame} = {code}")
    try:
        model_fit = fit(instants, model, records.need(figures, "sine_hz"))
    except Clipped:
        raise records.RecordError("the model's codes are clipped (code 0 or 1023), so no sine is fitted") from None
    print(f"model_error_lsb = {model_fit['error_lsb']:.6g}")
    rms = math.sqrt(sum((a - b) ** 2 for a, b in zip(model, codes)) / FRAMES)
    print(f"model_rms_lsb = {rms:.6g}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {time.process_time() - started + children.ru_utime + children.ru_stime:.6g}")


if __name__ == "__main__":
    records.run(main)
