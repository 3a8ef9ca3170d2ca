"""Long-record SNDR and dynamic-range sweeps on the model."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from rudel import budget, sndr

CLOCK_HZ = 10.24e6
BAND_HZ = 80e3
CLOCKS = 2**16
SETTLE = 4096
TONE_BINS = (61, 173, 313)
CORNERS = tuple(corner.name for corner in budget.CORNERS)

# Judgement
SNDR_LIMIT_DB = 70.0
STRETCH_DB = 74.0
STRETCH_CORNER = "tt"
INPUT_MAX_A = 1e-6
GAIN_LEVEL_DBFS = -20.0
GAIN_TOLERANCE_DB = 0.5
SLOPE_TOLERANCE = 0.2

# Amplitudes, dBFS
SNDR_LEVELS = (-60.0, -50.0, -40.0, -30.0, -20.0, -15.0, -12.0, -10.0, -8.0, -7.0, -6.0, -5.0,
               -4.5, -4.0, -3.5, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0)
DR_LEVELS = tuple(float(level) for level in np.arange(-100.0, -9.0, 5.0)) + (
    -8.0, -6.0, -4.0, -3.0, -2.0)

# res_xhigh_po values and the DAC1 currents that follow them
# ngspice drops the body's temperature coefficient, so the block benches see
# the 27 C value at every corner, and the sweeps put the silicon factor back.
SILICON_RESISTORS = ("rdac1_ohm", "rdummy_ohm", "rres_ohm")
SILICON_CURRENTS = ("dac1_sink_a", "dac1_source_a")
# res_high_po values (R2 and DAC2's shunts and output arms in rudel_int2):
# ngspice applies their temperature coefficient, so the block benches' values
# stand as measured. DAC2's arms from dac are res_xhigh_po, so its silicon
# values come from its own deck with those units at the factor.
HIGH_PO_RESISTORS = ("r2_ohm", "rdac2_ohm")
DAC2_SILICON = {"rdac2_ohm": "rdac2_silicon_ohm", "dac2_arm_ohm": "dac2_arm_silicon_ohm"}


# Parameters

def load_params(path):
    """A corner's model_params.json, with the keys that the sweeps need checked."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no model parameters at {path}")
    params = json.loads(path.read_text())
    needed = (("corner", "temp_c", "fs_hz") + SILICON_RESISTORS + HIGH_PO_RESISTORS
              + SILICON_CURRENTS + tuple(DAC2_SILICON.values()))
    missing = [key for key in needed if key not in params]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    for key in needed[1:]:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"{path}: {key} is {value!r}, not a number")
        # Take an infinite rres_ohm as a loop without its resonator
        if math.isinf(value) and key != "rres_ohm":
            raise ValueError(f"{path}: {key} is {value!r}, not finite")
        if key != "temp_c" and value <= 0:
            raise ValueError(f"{path}: {key} is {value}, not positive")
    if abs(params["fs_hz"] - CLOCK_HZ) > 1e-6 * CLOCK_HZ:
        raise ValueError(f"{path}: fs_hz is {params['fs_hz']}, the sweeps expect {CLOCK_HZ}")
    return params


def silicon(params):
    """The parameters with the silicon temperature factor of res_xhigh_po, and that factor."""
    factor = budget.xhigh_temperature_factor(params["temp_c"])
    scaled = dict(params)
    for key in SILICON_RESISTORS:
        scaled[key] = params[key] * factor
    for key in SILICON_CURRENTS:
        scaled[key] = params[key] / factor
    for key, silicon_key in DAC2_SILICON.items():
        if silicon_key not in params:
            raise ValueError(f"parameters lack {silicon_key}; measure them again with the "
                             "model bench")
        scaled[key] = params[silicon_key]
    # Scale the white noise as the arrays' 4kT/R, which makes most of it
    # (DAC1, dummy and resonator: 83 % of the noise power at tt in the budget)
    if "noise_white_a2hz" in params:
        scaled["noise_white_a2hz"] = params["noise_white_a2hz"] / factor
    return scaled, factor


def full_scale(params):
    """Full scale, the mean of DAC1's sink and source currents."""
    return (params["dac1_sink_a"] + params["dac1_source_a"]) / 2


# Input

def tone_current(amplitude, tone_bin, clocks, first=0, count=None):
    """Mean over each clock of amplitude sin(2 pi tone_bin t / (clocks T)).

    The tone repeats every clocks clocks, and count clocks are returned from
    clock first on (clocks of them by default).
    """
    theta = 2 * np.pi * tone_bin / clocks
    count = clocks if count is None else count
    n = np.arange(first, first + count, dtype=float)
    return amplitude * (np.cos(theta * n) - np.cos(theta * (n + 1))) / theta


def seed_of(level_index, tone_index):
    return 1 + 100 * tone_index + level_index


# One corner

def sweep_corner(params, levels, runner, clocks=CLOCKS, settle=SETTLE, tone_bins=TONE_BINS,
                 log=print):
    """Sweep one corner's model over the levels and tones, with noise.

    params are the silicon values. Each record starts from the model's default
    state and runs settle clocks of the same tone before the measured clocks.
    """
    ifs = full_scale(params)
    band = sndr.band_bin(clocks, params["fs_hz"], BAND_HZ)
    rows = []
    for level_index, level in enumerate(levels):
        amplitude = 10 ** (level / 20) * ifs
        measurements, gains = [], []
        x1_peak = x2_peak = 0.0
        for tone_index, tone_bin in enumerate(tone_bins):
            current = tone_current(amplitude, tone_bin, clocks, -settle, clocks + settle)
            result = runner(params, current, noise=True, seed=seed_of(level_index, tone_index))
            for key in ("bits", "x1_v", "x2_v"):
                if key not in result or len(result[key]) != current.size:
                    raise ValueError(f"model returned no whole {key} record "
                                     f"({current.size} clocks asked)")
            bits = np.asarray(result["bits"])[settle:]
            measurements.append(sndr.measure(bits, tone_bin, band, clocks))
            gains.append(sndr.tone_gain(bits, current[settle:] / ifs, tone_bin, clocks))
            x1_peak = max(x1_peak, float(np.max(np.abs(result["x1_v"][settle:]))))
            x2_peak = max(x2_peak, float(np.max(np.abs(result["x2_v"][settle:]))))
        value = sndr.mean_sndr_db(measurements)
        tone = float(np.mean([item.tone_dbfs for item in measurements]))
        gain = sum(gains) / len(gains)
        rows.append({"dbfs": float(level), "amplitude_a": amplitude, "sndr_db": value,
                     "per_tone": [item.sndr_db for item in measurements], "tone_dbfs": tone,
                     "gain": gain, "x1_peak_v": x1_peak, "x2_peak_v": x2_peak})
        log(f"  {params['corner']:<8} {level:7.2f} dBFS  SNDR {value:6.2f} dB  "
            f"tone {tone:7.2f} dBFS  gain {gain.real:+.4f}  "
            f"x1 {x1_peak * 1e3:6.1f} mV  x2 {x2_peak * 1e3:6.1f} mV")
    return rows


def gain_failure(rows):
    """A fault in the tone's gain or sign at GAIN_LEVEL_DBFS, or None."""
    row = min(rows, key=lambda item: abs(item["dbfs"] - GAIN_LEVEL_DBFS))
    gain = row["gain"]
    if gain.real <= 0:
        return (f"stream is inverted against its input at {row['dbfs']:g} dBFS "
                f"(gain {gain.real:+.3f})")
    error = 20 * math.log10(abs(gain))
    if abs(error) > GAIN_TOLERANCE_DB:
        return (f"tone reads {error:+.2f} dB against its input at {row['dbfs']:g} dBFS, "
                f"more than {GAIN_TOLERANCE_DB:g} dB")
    return None


def judge_sndr(corner, rows):
    """Verdict lines and failures of an SNDR sweep."""
    points = [(row["dbfs"], row["sndr_db"]) for row in rows]
    level, value = sndr.peak(points)
    failures = []
    summary = f"peak {value:.2f} dB at {level:.2f} dBFS (specification {SNDR_LIMIT_DB:g} dB)"
    if value < SNDR_LIMIT_DB:
        failures.append(f"peak SNDR {value:.2f} dB is below {SNDR_LIMIT_DB:g} dB")
    if corner == STRETCH_CORNER:
        summary += (f", stretch {STRETCH_DB:g} dB "
                    f"{'met' if value >= STRETCH_DB else 'not met'}")
    failure = gain_failure(rows)
    if failure:
        failures.append(failure)
    return summary, failures


def judge_dr(corner, rows):
    """Verdict lines and failures of a dynamic-range sweep."""
    points = [(row["dbfs"], row["sndr_db"]) for row in rows]
    level, value = sndr.peak(points)
    failures = []
    try:
        fit = sndr.dynamic_range(points)
    except ValueError as error:
        return f"peak {value:.2f} dB at {level:.2f} dBFS, no dynamic range", [str(error)]
    summary = (f"dynamic range {fit.dr_db:.2f} dB from {len(fit.points)} points, "
               f"{fit.points[0][0]:g} to {fit.points[-1][0]:g} dBFS, fitted slope "
               f"{fit.slope:.3f}, peak {value:.2f} dB at {level:.2f} dBFS")
    if not abs(fit.slope - 1) <= SLOPE_TOLERANCE:
        failures.append(f"SNDR rises {fit.slope:.3f} dB a dB below the peak, so the line of "
                        f"slope one does not fit")
    failure = gain_failure(rows)
    if failure:
        failures.append(failure)
    return summary, failures


# Output

def write_csv(path, title, source, results, tone_bins=TONE_BINS, clocks=CLOCKS, settle=SETTLE):
    lines = [f"# {title}",
             f"# source: {source}",
             f"# model with noise and fixed seeds, {clocks} clocks after {settle} settling clocks, "
             f"{sndr.WINDOW} window, noise from bin {sndr.DC_BINS} to "
             f"{sndr.band_bin(clocks, CLOCK_HZ, BAND_HZ)} ({BAND_HZ / 1e3:g} kHz), tones in bins "
             f"{', '.join(str(k) for k in tone_bins)}, SNDR averaged over the tones",
             "# res_xhigh_po values and DAC1 currents carry the silicon temperature factor, "
             "the white noise density is scaled as the arrays' 4kT/R"]
    for result in results:
        factor = f"x{result['factor']:.4f}" if result.get("factor") else "not read"
        scale = (f"full scale {result['ifs_a'] * 1e6:.4f} uA" if result.get("ifs_a")
                 else "no full scale")
        verdict = "FAIL" if result["failures"] else "PASS"
        lines.append(f"# {result['corner']}: {verdict}, {result['summary']}, resistor factor "
                     f"{factor}, {scale}")
        for failure in result["failures"]:
            lines.append(f"# {result['corner']}: FAIL: {failure}")
    header = (["corner", "dbfs", "amplitude_ua", "sndr_db"]
              + [f"sndr_bin{k}_db" for k in tone_bins]
              + ["tone_dbfs", "gain", "x1_peak_mv", "x2_peak_mv", "note"])
    lines.append(",".join(header))
    for result in results:
        for row in result["rows"]:
            cells = [result["corner"], f"{row['dbfs']:.3f}", f"{row['amplitude_a'] * 1e6:.5f}",
                     f"{row['sndr_db']:.3f}"]
            cells += [f"{value:.3f}" for value in row["per_tone"]]
            cells += [f"{row['tone_dbfs']:.4f}", f"{row['gain'].real:.5f}",
                      f"{row['x1_peak_v'] * 1e3:.2f}", f"{row['x2_peak_v'] * 1e3:.2f}",
                      row.get("note", "")]
            lines.append(",".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"sweeps: wrote {path}")


def write_png(path, title, source, results, mode):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    colors = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for result in results:
        corner = result["corner"]
        color = colors.get(corner, "black")
        verdict = "FAIL" if result["failures"] else "PASS"
        if not result["rows"]:
            axes.plot([], [], color=color, label=f"{corner}: FAIL, no data")
            continue
        levels = np.array([row["dbfs"] for row in result["rows"]])
        values = np.array([row["sndr_db"] for row in result["rows"]])
        shown = np.where(np.isfinite(values), values, np.nan)
        if mode == "sndr":
            label = f"{corner}: peak {np.nanmax(shown):.1f} dB, {verdict}"
        else:
            label = (f"{corner}: DR {result['dr_db']:.1f} dB, {verdict}" if result.get("dr_db")
                     else f"{corner}: {verdict}")
        axes.plot(levels, shown, marker="o", markersize=2.5, linewidth=1.0, color=color,
                  label=label)
        if mode == "sndr" and result.get("ifs_a"):
            one = 20 * math.log10(INPUT_MAX_A / result["ifs_a"])
            axes.axvline(one, color=color, linestyle=":", linewidth=0.8)
        if mode == "dr" and result.get("dr_db"):
            line = np.array([-result["dr_db"], levels.max()])
            axes.plot(line, line + result["dr_db"], color=color, linestyle="--", linewidth=0.7)
    if mode == "sndr":
        axes.axhline(SNDR_LIMIT_DB, color="0.4", linewidth=0.8)
        axes.text(axes.get_xlim()[0], SNDR_LIMIT_DB + 1, f" specification {SNDR_LIMIT_DB:g} dB",
                  fontsize=7, color="0.3")
        axes.set_ylim(bottom=max(axes.get_ylim()[0], -10))
    else:
        axes.axhline(0, color="0.4", linewidth=0.8)
        axes.set_ylim(bottom=max(axes.get_ylim()[0], -20))
    failed = [result["corner"] for result in results if result["failures"]]
    if failed:
        axes.text(0.02, 0.88, f"FAIL at {', '.join(failed)}", transform=axes.transAxes,
                  ha="left", va="top", color="tab:red", fontsize=9, fontweight="bold")
    axes.set_xlim(min(SNDR_LEVELS if mode == "sndr" else DR_LEVELS) - 3, 2)
    axes.set_xlabel("input amplitude, dBFS (dotted: 1 uA)" if mode == "sndr"
                    else "input amplitude, dBFS (dashed: fit of slope one)")
    axes.set_ylabel("SNDR in 80 kHz, dB")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=7)
    axes.set_title(f"{title}\n{source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"sweeps: wrote {path}")


# Command

def run_sweeps(mode, params_folder, runner, corners=CORNERS, clocks=CLOCKS, settle=SETTLE,
               tone_bins=TONE_BINS, log=print):
    """Sweep each corner, and collect its rows and verdict; a corner that can't run fails."""
    results = []
    for corner in corners:
        result = {"corner": corner, "rows": [], "failures": [], "summary": "no data"}
        results.append(result)
        log(f"sweeps: {mode} at {corner}")
        try:
            params = load_params(Path(params_folder) / corner / "model_params.json")
            if params["corner"] != corner:
                raise ValueError(f"parameters of {params['corner']} found for {corner}")
            scaled, result["factor"] = silicon(params)
            result["ifs_a"] = full_scale(scaled)
            levels = list(SNDR_LEVELS if mode == "sndr" else DR_LEVELS)
            one = 20 * math.log10(INPUT_MAX_A / result["ifs_a"])
            if mode == "sndr":
                levels = sorted(levels + [one])
            result["rows"] = sweep_corner(scaled, levels, runner, clocks, settle, tone_bins, log)
            for row in result["rows"]:
                row["note"] = "1 uA" if row["dbfs"] == one else ""
            judge = judge_sndr if mode == "sndr" else judge_dr
            result["summary"], result["failures"] = judge(corner, result["rows"])
            if mode == "dr" and not result["failures"]:
                points = [(row["dbfs"], row["sndr_db"]) for row in result["rows"]]
                result["dr_db"] = sndr.dynamic_range(points).dr_db
        except Exception as error:  # a corner that can't run is a failure, recorded
            result["failures"].append(f"{type(error).__name__}: {error}")
        verdict = "FAIL" if result["failures"] else "PASS"
        log(f"sweeps: {corner} {verdict}, {result['summary']}")
        for failure in result["failures"]:
            log(f"sweeps: {corner} FAIL: {failure}")
    return results


def model_runner(params, current, noise, seed):
    from rudel import model
    return model.run(params, current, noise=noise, seed=seed)


def held_density(params, level_a, ifs, seed, settle, clocks):
    """Density of a held input on the model with noise, in units of full scale.

    The window's mean of b is corrected by the first integrator's charge and
    the resonator's current (rudel.density.window_density); the model runs
    one clock past the window, so that x1 at its end exists.
    """
    from rudel import density, model
    result = model.run(params, np.full(settle + clocks + 1, level_a), noise=True, seed=seed)
    return density.window_density(result["bits"], result["x1_v"], result["x2_v"], settle,
                                  settle + clocks, params["cint_f"], ifs, 1 / params["fs_hz"],
                                  params["rres_ohm"])


TITLES = {"sndr": "SNDR against input amplitude on the model, silicon resistor values",
          "dr": "Dynamic range on the model, SNDR extrapolated to 0 dB, silicon resistor values"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudel.sweeps")
    parser.add_argument("mode", choices=("sndr", "dr"))
    parser.add_argument("--params", required=True,
                        help="folder with CORNER/model_params.json, from the model bench")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--source", required=True, help="command and commit that made the files")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)

    results = run_sweeps(args.mode, args.params, model_runner, args.corners.split(","))

    # Write every corner, failures too, before the exit status
    write_csv(args.csv, TITLES[args.mode], args.source, results)
    write_png(args.png, TITLES[args.mode], args.source, results, args.mode)
    failed = [result["corner"] for result in results if result["failures"]]
    if failed:
        print(f"sweeps: FAIL at {', '.join(failed)}")
        return 1
    print("sweeps: PASS at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
