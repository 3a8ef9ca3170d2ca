"""RUDEL model driver."""

import math
import numbers
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from rudel import budget

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "rudel_model"
SOURCES = (ROOT / "model" / "rudel_modulator.sv", ROOT / "model" / "harness.cpp",
           ROOT / "model" / "model.mk")

# Block parameters that the model reads
BLOCK_KEYS = (
    "fs_hz", "vref_v", "cint_f", "cp_f", "rdac1_ohm", "r2_ohm", "c2_f", "rdac2_ohm", "rres_ohm",
    "ota1_gain", "ota1_ugf_hz", "ota1_offset_v", "ota2_gain", "ota2_ugf_hz", "ota2_offset_v",
    "comp_offset_v", "comp_memory_v", "dac1_sink_a", "dac1_source_a", "dac1_delay_sink_s",
    "dac1_delay_source_s", "dac2_delay_s", "noise_white_a2hz", "noise_flicker_a2",
)

# Optional block parameters, with the value taken when they are absent
# DAC2's T-network arms are R2's resistor by design, and OTA2's summing nodes
# carry no extra capacitance unless one is given.
OPTIONAL_KEYS = {"cp2_f": lambda params: 0.0, "dac2_arm_ohm": lambda params: params["r2_ohm"],
                 "dac1_array_delay_s": lambda params: 0.0}

# Dominant poles, where the block benches give them
# The model's OTA has one pole, so its gain-bandwidth is gain x dominant pole.
# OTA2's measured gain crosses 0 dB far above that product, because C2 feeds
# its input through to its output above a few MHz, so the product is the
# truer single-pole figure for both OTAs.
POLE_KEYS = {"ota1_ugf_hz": ("ota1_gain", "ota1_pole_hz"), "ota2_ugf_hz": ("ota2_gain", "ota2_pole_hz")}

# State at the first clock edge
START_KEYS = ("x1_v", "x2_v", "ota1_input_v", "ota2_input_v", "bit")
DEFAULT_START = {"x1_v": 0.0, "x2_v": 0.0, "ota1_input_v": 0.0, "ota2_input_v": 0.0, "bit": -1}


class ModelError(RuntimeError):
    """The model could not run or gave an unusable result."""


def binary():
    """Path of the built model, checked against its sources."""
    if not BINARY.is_file():
        raise ModelError(f"model binary {BINARY} is missing; build it with `make model`")
    built = BINARY.stat().st_mtime
    stale = [source.name for source in SOURCES if source.stat().st_mtime > built]
    if stale:
        raise ModelError(f"model binary {BINARY} is older than {', '.join(stale)}; "
                         "rebuild it with `make model`")
    return BINARY


def _parameter_lines(params, noise, seed, start):
    values = {}
    for key in BLOCK_KEYS:
        if key not in params:
            raise ModelError(f"parameter {key} is missing")
        values[key] = params[key]
    for key, default in OPTIONAL_KEYS.items():
        values[key] = params[key] if key in params else default(params)
    for key, (gain, pole) in POLE_KEYS.items():
        if pole in params:
            values[key] = params[gain] * params[pole]
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ModelError(f"parameter {key} is not a number: {value!r}")
        if math.isnan(value) or (math.isinf(value) and key != "rres_ohm"):
            raise ModelError(f"parameter {key} is not finite: {value!r}")

    # Run settings
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not 0 <= seed < 2**53:
        raise ModelError(f"seed must be an integer from 0 to 2^53, got {seed!r}")
    state = dict(DEFAULT_START)
    if start is not None:
        unknown = set(start) - set(START_KEYS)
        if unknown:
            raise ModelError(f"unknown start keys: {', '.join(sorted(unknown))}")
        state.update(start)
    if state["bit"] not in (1, -1):
        raise ModelError(f"start bit must be +1 or -1, got {state['bit']!r}")
    values.update(noise=1 if noise else 0, seed=seed, start_bit=int(state["bit"]),
                  start_x1_v=state["x1_v"], start_x2_v=state["x2_v"],
                  start_ota1_input_v=state["ota1_input_v"],
                  start_ota2_input_v=state["ota2_input_v"])
    return "".join(f"{key} {float(value)!r}\n" if key != "seed" else f"{key} {int(value)}\n"
                   for key, value in values.items())


def _read_output(path, clocks):
    lines = path.read_text().splitlines()
    if len(lines) != clocks + 1:
        raise ModelError(f"model wrote {len(lines)} lines for {clocks} clocks and the end state")
    end = lines[clocks].split()
    if len(end) != 5 or end[0] != "end":
        raise ModelError(f"model output ends without its end state: {lines[clocks]!r}")
    try:
        table = np.loadtxt(lines[:clocks], ndmin=2)
        final = np.array(end[1:], dtype=float)
    except ValueError as error:
        raise ModelError(f"model output is garbled: {error}") from None
    if table.shape != (clocks, 5):
        raise ModelError(f"model output has {table.shape[1]} columns, 5 expected")
    if not (np.isfinite(table).all() and np.isfinite(final).all()):
        raise ModelError("model output holds a value that is not finite")
    wrong = np.flatnonzero(np.abs(table[:, 0]) != 1)
    if wrong.size:
        raise ModelError(f"model output line {wrong[0] + 1} holds bit {table[wrong[0], 0]:g}")
    bits = table[:, 0].astype(np.int8)
    return {
        "bits": bits,
        "x1_v": table[:, 1],
        "x2_v": table[:, 2],
        "ota1_input_v": table[:, 3],
        "ota2_input_v": table[:, 4],
        "end": {"x1_v": float(final[0]), "x2_v": float(final[1]), "ota1_input_v": float(final[2]),
                "ota2_input_v": float(final[3]), "bit": int(bits[-1])},
    }


def loop_coefficients(params):
    """The budget's a1, c1, a2 and resonator g, and full scale, for a parameter set."""
    fs = params["fs_hz"]
    ifs = (params["dac1_sink_a"] + params["dac1_source_a"]) / 2
    unit = ifs * params["rdac1_ohm"]
    return {
        "a1": budget.a1_coefficient(params["rdac1_ohm"], params["cint_f"], fs),
        "c1": budget.c1_coefficient(params["r2_ohm"], params["c2_f"], fs),
        "a2": budget.a2_coefficient(params["rdac2_ohm"], params["c2_f"], fs, params["vref_v"],
                                    params["vref_v"] - unit),
        "resonator": budget.resonator_coefficient(params["rres_ohm"], params["cint_f"],
                                                  params["r2_ohm"], params["c2_f"], fs),
        "full_scale_a": ifs,
        "unit_v": unit,
    }


def run(params, current, noise=False, seed=1, start=None, folder=None):
    """Run the model on one input current a clock.

    Returns bits (+1/-1), x1_v, x2_v, ota1_input_v and ota2_input_v, one a
    clock at its edge before the decision, and end, the state after the last
    clock, which can start the next run (its noise starts afresh).
    """
    program = binary()
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size == 0:
        raise ModelError("input current must be a non-empty 1-D sequence")
    if not np.isfinite(current).all():
        raise ModelError("input current holds a value that is not finite")
    text = _parameter_lines(params, noise, seed, start)

    # Write the inputs, run, read the stream
    with tempfile.TemporaryDirectory(prefix="rudel_model_") as scratch:
        work = Path(folder) if folder is not None else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        (work / "model_params.txt").write_text(text)
        np.savetxt(work / "model_input.txt", current, fmt="%.17g")
        output = work / "model_output.txt"
        output.unlink(missing_ok=True)
        result = subprocess.run([str(program), str(work / "model_params.txt"),
                                 str(work / "model_input.txt"), str(output)],
                                capture_output=True, text=True, check=False)
        if result.returncode != 0:
            message = (result.stderr.strip() or result.stdout.strip()).splitlines()
            raise ModelError(f"model exited with {result.returncode}: "
                             f"{' '.join(message[-3:]) if message else 'no message'}")
        if not output.is_file():
            raise ModelError("model wrote no output")
        return _read_output(output, current.size)
