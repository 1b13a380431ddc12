"""Model bench: measure the core at this corner and seed, then judge linearity and SNDR on the model"""

import math
import resource
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import records
from .decks import Signoff
from .density import find_transitions, transition_linearity
from .model_params import SIDES, measure
from .model_run import convert, set_gains, write_params
from .parts import UNITS
from .spectrum import spectrum

SEEDS = 200
DNL_LIMIT = 0.6
INL_LIMIT = 0.8
VCM = 0.55
RAMP_PEAK = 1.03
RAMP_POINTS = 2048
BISECTIONS = 5
SINE_PEAK = 0.96
SINE_POINTS = 4096
SINE_CYCLES = 2039
SAMPLE_HZ = 2e6
SINE_PHASES = (0.0, 2 * math.pi / 3, 4 * math.pi / 3)


def drawn_params(measured, rng):
    """Model parameters with a fresh unit mismatch drawn on the nominal part weights."""
    params = dict(measured["params"])
    for side in SIDES:
        weights = [nominal * (1 + measured["sigma"] / math.sqrt(units) * rng.standard_normal())
                   for nominal, units in zip(measured["nominal"], UNITS)]
        set_gains(params, side, measured["attenuation"][side], weights)
    return params


def differential(levels):
    """Input pairs at the input common mode for differential levels in volts."""
    return [(VCM + v / 2, VCM - v / 2) for v in levels]


def transitions(params, plain, folder):
    """Transition levels of one draw in volts, with noise off, and the width of the bracket that holds each.

    A ramp of about two points a code a little past both ends of the range
    brackets every transition within about half an LSB, and each bisection round
    converts the middles of all 1023 brackets in one run of the model.
    """
    def codes(levels):
        return convert(params, differential(levels), noise=False, plain=plain, folder=folder)

    return find_transitions(codes, -RAMP_PEAK, RAMP_PEAK, RAMP_POINTS, BISECTIONS)


def sine(phase):
    """A coherent full-scale sine near Nyquist, one sample a frame, with each side's slope at its sample."""
    angles = 2 * math.pi * SINE_CYCLES * np.arange(SINE_POINTS) / SINE_POINTS + phase
    rate = SINE_PEAK / 2 * 2 * math.pi * SAMPLE_HZ * SINE_CYCLES / SINE_POINTS
    return [(VCM + SINE_PEAK * s / 2, VCM - SINE_PEAK * s / 2, rate * c, -rate * c)
            for s, c in zip(np.sin(angles), np.cos(angles))]


def draw_records(run, measured, base_seed, plain):
    """DNL and INL of every mismatch seed in one switching mode, with the resolution of its transitions in LSB."""
    folder = run.folder / ("model_plain" if plain else "model_crs")
    results = []
    for seed in range(SEEDS):
        params = drawn_params(measured, np.random.default_rng([base_seed, seed]))
        levels, bracket = transitions(params, plain, folder)
        result = transition_linearity(levels)
        result["resolution_lsb"] = bracket / result["lsb"]
        results.append(result)
        if (seed + 1) % 50 == 0:
            print(f"model seeds done in {'plain' if plain else 'CRS'} mode: {seed + 1} of {SEEDS}", flush=True)
    return results


def linearity(run, measured, base_seed):
    """Yield and INL spread of the model's mismatch seeds in both switching modes on the same draws, the two modes
    side by side."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        crs, plain = pool.map(lambda mode: draw_records(run, measured, base_seed, mode), (False, True))
    passed = sum(result["max_dnl_lsb"] <= DNL_LIMIT and result["max_inl_lsb"] <= INL_LIMIT for result in crs)
    worst = {"dnl": max(result["max_dnl_lsb"] for result in crs),
             "inl": max(result["max_inl_lsb"] for result in crs),
             "resolution": max(result["resolution_lsb"] for result in crs + plain)}
    sigma = {}
    missing = {}
    for mode, results in (("crs", crs), ("plain", plain)):
        values = [result["inl_lsb"][1:] for result in results]
        sigma[mode] = float(np.sqrt(np.mean(np.square(values))))
        missing[mode] = sum(bool(result["missing_codes"]) for result in results)
    return passed, sigma, worst, missing


def main():
    started = time.process_time()
    run = Signoff()
    base_seed = int(run.seed or 0)

    # parameters of this corner and seed
    measured, _ = measure(run)
    params_file = run.folder / "model_params.txt"
    write_params(params_file, measured["params"], measured["notes"])
    print(f"wrote {params_file}")
    params = measured["params"]
    for side in SIDES:
        print(f"attenuation_{side} = {measured['attenuation'][side]:.6g}")
    for point in range(3):
        print(f"offset_mv_cm{params[f'cm_{point}'] * 100:03.0f} = {params[f'vos_{point}'] * 1e3:.6g}")
    print(f"noise_uv = {params['noise'] * 1e6:.6g}")
    for side in SIDES:
        lag = -params[f"sw_{side}_slope_0"] - params[f"sw_{side}_slope_1"] * VCM - params[f"sw_{side}_slope_2"] * VCM**2
        print(f"switch_lag_ns_{side} = {lag * 1e9:.6g}")
        print(f"switch_residual_uv_{side} = {measured['switch_residual'][side] * 1e6:.6g}")
    print(f"unit_sigma_pct = {measured['sigma'] * 100:.6g}")

    # mismatch yield and the INL spread of both modes
    passed, sigma, worst, missing = linearity(run, measured, base_seed)
    print(f"transition_resolution_lsb = {worst['resolution']:.6g}")
    for mode in ("crs", "plain"):
        print(f"missing_code_draws_{mode} = {missing[mode]}")
    print(f"worst_dnl_lsb = {worst['dnl']:.6g}")
    print(f"worst_inl_lsb = {worst['inl']:.6g}")
    print(f"inl_sigma_crs_lsb = {sigma['crs']:.6g}")
    print(f"inl_sigma_plain_lsb = {sigma['plain']:.6g}")
    print(f"yield_count = {passed}")
    print(f"inl_sigma_ratio = {sigma['crs'] / sigma['plain']:.6g}")

    # the sine near Nyquist at three start phases, on this seed's own draws
    sndr = []
    for number, phase in enumerate(SINE_PHASES):
        codes = convert(params, sine(phase), seed=base_seed * 1000 + 999, folder=run.folder / "model_sine")
        result = spectrum(codes, SINE_CYCLES)
        sndr.append(result["sndr_db"])
        print(f"sndr_db_phase{number} = {result['sndr_db']:.6g}")
        print(f"sfdr_db_phase{number} = {result['sfdr_db']:.6g}")
    print(f"sine_hz = {SAMPLE_HZ * SINE_CYCLES / SINE_POINTS:.6g}")
    print(f"sndr_db = {min(sndr):.6g}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {time.process_time() - started + children.ru_utime + children.ru_stime:.6g}")


if __name__ == "__main__":
    records.run(main)
