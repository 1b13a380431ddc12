"""Runs of the real-number model bench"""

import subprocess
import tempfile
from pathlib import Path

from . import LSB_V
from .parts import TOTAL_UNITS, UNITS
from .records import RecordError, read_codes

BINARY = Path(__file__).resolve().parents[2] / "build" / "model" / "sar_model"
COMMON_MODES = (0.5, 0.55, 0.6)


def ideal_params(gain=1.0, offset_lsb=0.0):
    """Parameters of an ideal core that converts as floor(gain * v / LSB + offset_lsb) + 512, clamped.

    The offset is in codes, as the best-fit line gives it, so the comparator offset is divided by the gain.
    """
    params = {}
    for side in "pn":
        set_gains(params, side, 1 / gain, UNITS)
        for power in range(4):
            params[f"sw_{side}_{power}"] = 0.0
        for power in range(3):
            params[f"sw_{side}_slope_{power}"] = 0.0
        params[f"ktc_{side}"] = 0.0
    for point, common in enumerate(COMMON_MODES):
        params[f"cm_{point}"] = common
        params[f"vos_{point}"] = -offset_lsb * LSB_V / gain
    params["noise"] = 0.0
    return params


def set_gains(params, side, attenuation, weights):
    """Step gain of each part of one side, a w_i / W, from its weight in units and the top-node attenuation."""
    for index, weight in enumerate(weights):
        params[f"g_{side}_{index}"] = attenuation * weight / TOTAL_UNITS


def write_params(path, params, notes=()):
    lines = ["# sar_core_model parameters", *(f"# {note}" for note in notes)]
    lines += [f"{name} {float(value)!r}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def write_inputs(path, inputs):
    """Write (vinp, vinn) pairs, or (vinp, vinn, slope_p, slope_n) with the slopes in volts a second."""
    lines = []
    for values in inputs:
        if len(values) not in (2, 4):
            raise RecordError(f"an input holds {len(values)} values, not 2 or 4")
        lines.append(" ".join(repr(float(value)) for value in values) + "\n")
    Path(path).write_text("".join(lines))


def run_binary(params, inputs, seed, noise, plain, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_file, inputs_file, codes_file = folder / "params.txt", folder / "inputs.txt", folder / "codes.txt"
    write_params(params_file, params)
    write_inputs(inputs_file, inputs)
    codes_file.unlink(missing_ok=True)

    command = [
        str(BINARY),
        f"+params={params_file}",
        f"+inputs={inputs_file}",
        f"+codes={codes_file}",
        f"+seed={int(seed)}",
        f"+noise={int(bool(noise))}",
        f"+crs={int(not plain)}",
    ]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "sar_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        reasons = [line for line in lines if "Fatal" in line or "Error" in line] or lines[-1:] or ["no output"]
        raise RecordError(f"sar_model exited with {result.returncode}: {reasons[0]}")

    codes = read_codes(codes_file)
    if len(codes) != len(inputs):
        raise RecordError(f"sar_model returned {len(codes)} codes for {len(inputs)} inputs")
    return codes


def convert(params, inputs, seed=1, noise=True, plain=False, folder=None):
    """Convert (vinp, vinn) pairs, or (vinp, vinn, slope_p, slope_n) with the slopes in volts a second at the
    sampling edge, on the model and return the codes in input order."""
    if not BINARY.is_file():
        raise RecordError(f"{BINARY} does not exist; run make model")
    inputs = list(inputs)
    if folder is not None:
        return run_binary(params, inputs, seed, noise, plain, folder)
    with tempfile.TemporaryDirectory(prefix="sar_model_") as scratch:
        return run_binary(params, inputs, seed, noise, plain, scratch)
