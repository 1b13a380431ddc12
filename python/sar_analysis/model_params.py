"""Parameters of the real-number model, measured on the transistors at the run's corner and seed"""

import math

import numpy as np

from . import records
from .cdac_post import check_weights
from .decks import BENCHES, Deck, array_units, cap_header, draw_prints, nominal_header, read_draws, simulate_all
from .noise import BOLTZMANN, worst
from .noise_post import analyse as noise_sigmas
from .model_run import COMMON_MODES as COMMON_VOLTS, set_gains, write_params
from .parts import C256A, C256B, COUNT, TOTAL_UNITS
from . import switch_error

SIDES = "pn"

# offset search tags in mV; the middle one is the input common mode, where the dc bench searches alone
COMMON_MODES = tuple((f"{round(volts * 1000)}", volts) for volts in COMMON_VOLTS)
INPUT_MODE = COMMON_MODES[1][0]
TRACK_SAMPLES = 16
CORE_ARRAY = "xadc.xdac_{side}.xcdac"


def decks(run, units, random=True, tags=None):
    """The decks that measure the model's parameters, to be run side by side.

    The cdac deck weighs the nominal drawn array, with the capacitor section's mismatch left out, because the
    model draws its own mismatch on these weights. The noise deck takes nominal devices, because it measures the
    preamp's gain with 1 mV at its input, which the offset of a mismatch draw would swamp. The core deck runs as
    one part for the tracked sine and one for each common mode of the offset search, each with the core as its
    first instance, so that every part takes the conversions' draws.
    """
    draws = core_draw_prints(units)
    runs = [Deck(BENCHES / "cdac.sp", "cdac", cap_header(run, mismatch=False), draw_prints(units, "xdut")),
            Deck(BENCHES / "core_params.sp", "core_tracking", control=draws, settings={"offsets": "0"})]
    for tag in tags or [tag for tag, _ in COMMON_MODES]:
        runs.append(Deck(BENCHES / "core_params.sp", f"core_offset_{tag}", control=draws,
                         settings={"tracking": "0", "cmtags": f"( {tag} )"}))
    if random:
        runs.append(Deck(BENCHES / "unit_draws.sp", "unit_draws", cap_header(run, mismatch=True),
                         draw_prints(units, "xdut")))
        runs.append(Deck(BENCHES / "comparator_noise.sp", "comparator_noise", nominal_header(run)))
    return runs


def core_draw_prints(units):
    """Control lines that print the unit draws of both arrays of the core."""
    return [line for side in SIDES for line in draw_prints(units, CORE_ARRAY.format(side=side))]


def weights_of(log):
    """Weights in units of the 43 parts of the drawn array with its coupling, and the nominal unit capacitance."""
    figures = records.read_figures(log)
    weights = [records.need(figures, f"weight{index}") for index in range(COUNT)]
    check_weights(weights)
    return weights, float(np.mean(list(read_draws(log, "xdut").values())))


def sigma_of(log):
    """Relative sigma of one unit from the draws of the drawn array's 512 units."""
    values = np.array(list(read_draws(log, "xdut").values()))
    if len(values) != TOTAL_UNITS:
        raise records.RecordError(f"{log} prints {len(values)} units, not {TOTAL_UNITS}")
    return float(np.std(values, ddof=1) / np.mean(values))


def noise_of(log):
    """Worst input-referred comparator noise in volts over the three common modes, an estimate from .noise."""
    return worst(noise_sigmas(records.read_figures(log)))[1] * 1e-6


def core_draws(log):
    return {side: read_draws(log, CORE_ARRAY.format(side=side)) for side in SIDES}


def tracked(log, figures, text):
    """Input, slope and sampled error of each switch at the 16 sampling edges of the tracked sine."""
    sine = {name: records.need(figures, f"track_{name}") for name in ("vcm", "peak", "hz", "phase", "start")}
    edges = every_value(text, "track_edge")
    if len(edges) != TRACK_SAMPLES:
        raise records.RecordError(f"{log} holds {len(edges)} sampling edges of the tracked sine, not {TRACK_SAMPLES}")
    if edges[0] <= sine["start"] or any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise records.RecordError(f"{log} holds sampling edges out of order or before the sine starts")

    samples = {}
    for side, sign in zip(SIDES, (1, -1)):
        held = every_value(text, f"track_held_{side}")
        if len(held) != TRACK_SAMPLES:
            raise records.RecordError(f"{log} holds {len(held)} sampled plates of side {side}, not {TRACK_SAMPLES}")
        inputs, slopes = switch_error.sine_inputs(edges, sine["vcm"], sign * sine["peak"] / 2, sine["hz"],
                                                  sine["phase"], sine["start"])
        samples[side] = (inputs, slopes, [plate - level for plate, level in zip(held, inputs)])
    return samples


def core(logs, tags):
    """Tracked-sine switch samples, C256 swing and comparator offsets of the whole core, and the unit draws of both
    arrays. Every part of the core deck must hold the same draws."""
    log = logs["core_tracking"]
    text = log.read_text(errors="replace")
    figures = records.read_figures(log)
    samples = tracked(log, figures, text)

    draws = core_draws(log)
    offsets = {}
    for tag in tags:
        part = logs[f"core_offset_{tag}"]
        found = records.read_figures(part)
        if f"offset_railed_cm{tag}" in found:
            raise records.RecordError(f"the comparator offset at {tag} lies beyond the search range")
        offsets[tag] = records.need(found, f"offset_cm{tag}")
        if core_draws(part) != draws:
            raise records.RecordError(f"{part.name} holds other unit draws than {log.name}")

    return {
        "samples": samples,
        "swing": {side: records.need(figures, f"c256_swing_{side}") for side in SIDES},
        "vref": records.need(figures, "c256_vref"),
        "offsets": offsets,
        "draws": draws,
    }


def every_value(text, name):
    """Every value printed as 'name = number', in order; an empty or unreadable one fails."""
    values = []
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            try:
                values.append(float(words[1]))
            except ValueError:
                raise records.RecordError(f"{name} is printed as {words[1].strip()!r}") from None
    return values


def side_weights(nominal, unit_nominal, units, draws):
    """Part weights of one side with this seed's unit draws: each part scales by its units' mean draw."""
    weights = []
    for index in range(COUNT):
        names = units[index]
        if any(name not in draws for name in names):
            raise records.RecordError(f"part {index} has a unit without a printed draw")
        weights.append(nominal[index] * sum(draws[name] for name in names) / (len(names) * unit_nominal))
    return weights


def measure(run, random=True, extra=(), units=None):
    """Every parameter of the model at this run, with notes naming the deck that gave each, and the logs of the
    decks, extra ones included, all run side by side.

    Without random terms (for a comparison with a noiseless transient at the input common mode) the unit sigma
    and noise decks are left out, the noise is zero, and the offset is searched at 0.55 V alone and taken flat.
    """
    units = units or array_units(run.netlist)
    tags = [tag for tag, _ in COMMON_MODES] if random else [INPUT_MODE]
    logs = simulate_all(run, [*decks(run, units, random, tags), *extra])
    nominal, unit_nominal = weights_of(logs["cdac"])
    sigma = sigma_of(logs["unit_draws"]) if random else 0.0
    noise = noise_of(logs["comparator_noise"]) if random else 0.0
    found = core(logs, tags)

    params = {}
    weights = {}
    attenuations = {}
    residuals = {}
    for side in SIDES:
        weights[side] = side_weights(nominal, unit_nominal, units, found["draws"][side])

        # attenuation Ctot/(Ctot + Cp) from the C256 swing of 256 nominal units
        moved = sum(weights[side][index] for index in (*C256A, *C256B))
        attenuation = TOTAL_UNITS * found["swing"][side] / (found["vref"] * moved)
        set_gains(params, side, attenuation, weights[side])
        static, slope, residual = switch_error.fit(*found["samples"][side])
        for power, value in enumerate(static):
            params[f"sw_{side}_{power}"] = value
        for power, value in enumerate(slope):
            params[f"sw_{side}_slope_{power}"] = value
        residuals[side] = residual

        # kT/C of the whole top node
        array = sum(found["draws"][side].values())
        params[f"ktc_{side}"] = math.sqrt(BOLTZMANN * (run.temp + 273.15) * attenuation / array)
        attenuations[side] = attenuation

    for point, (tag, common) in enumerate(COMMON_MODES):
        params[f"cm_{point}"] = common
        params[f"vos_{point}"] = found["offsets"].get(tag, found["offsets"][INPUT_MODE])
    params["noise"] = noise

    notes = [
        f"measured at {run.label}, {run.temp:g} C, vdd {run.vdd:g} V",
        "g: cdac.sp on the drawn array (mismatch left out) times each part's unit draws in core_params.sp,"
        " times the attenuation from the C256 swing in core_params.sp",
        "sw: the sampled error of each switch on a tracked 1 MHz sine at 16 phases in core_params.sp, fitted as a"
        " cubic in the input plus the input's slope times a quadratic; rms residual "
        + ", ".join(f"{side} {residuals[side] * 1e6:.3g} uV" for side in SIDES),
        "ktc: kT/C of the array draws in core_params.sp over the attenuation",
        "vos: comparator offset bisected in core_params.sp at "
        + ("0.5, 0.55 and 0.6 V" if random else "0.55 V alone, taken flat"),
    ]
    if random:
        notes += ["noise: comparator_noise.sp with nominal devices, the worst common mode, an estimate from .noise",
                  f"unit sigma from unit_draws.sp: {sigma:.6g}"]
    else:
        notes += ["noise: left out, as in the noiseless transient; unit sigma not measured"]
    measured = {"params": params, "notes": notes, "nominal": nominal, "sigma": sigma, "weights": weights,
                "attenuation": attenuations, "draws": found["draws"],
                "switch_residual": residuals}
    return measured, logs


def beside_transient(run, deck, name):
    """The model's parameters without their random terms, measured beside one full transient of the core at this
    run, and the logs of all the decks, with the parameter file written. The core deck must hold the transient's unit
    draws."""
    units = array_units(run.netlist)
    transient = Deck(deck, name, control=core_draw_prints(units))
    measured, logs = measure(run, random=False, extra=[transient], units=units)
    write_params(run.folder / "model_params.txt", measured["params"], measured["notes"])
    if core_draws(logs[name]) != measured["draws"]:
        raise records.RecordError("the core deck's unit draws differ from those of the full transient")
    return measured, logs
