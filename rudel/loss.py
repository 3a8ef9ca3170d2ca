"""Loss budget of the model's peak SNDR."""

import argparse
import json
import math
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from rudel import sndr, sweeps

CLOCKS = 2**16
SETTLE = 4096
BAND_HZ = 80e3

# Sixteen tones across the band and fifteen levels around the peak
# One record's SNDR moves by about 1 dB with the tone and the seed, since the
# loop is chaotic, so each level averages the noise-to-signal ratio of every
# tone, and every setting of a corner runs the same tones and seeds.
TONE_BINS = (41, 47, 61, 67, 89, 101, 127, 139, 173, 181, 229, 241, 313, 331, 397, 421)
LEVELS_DBFS = tuple(float(level) for level in np.arange(-8.0, -0.99, 0.5))
BOOTSTRAP_DRAWS = 400

# Effects in the order in which they are taken away
EFFECTS = ("noise", "OTA1", "OTA2", "offsets and memory", "DAC1 up/down asymmetry",
           "DAC2 delay", "DAC1 array delay", "driver delay", "comparator delay")
IDEAL_GAIN = 1e8
IDEAL_UGF_HZ = 1e13


def dac_edges(params, symmetric, driver, comparator):
    """DAC1 sink and source edges from the comparator's clock-to-q and the driver's rest."""
    rise, fall = params["comp_delay_rise_s"], params["comp_delay_fall_s"]
    sink = params["dac1_delay_sink_s"] - rise
    source = params["dac1_delay_source_s"] - fall
    if symmetric:
        rise = fall = (rise + fall) / 2
        sink = source = (sink + source) / 2
    sink_edge = (rise if comparator else 0.0) + (sink if driver else 0.0)
    source_edge = (fall if comparator else 0.0) + (source if driver else 0.0)
    return sink_edge, source_edge


def without(params, names):
    """The parameters with the named effects taken away; the order does not matter."""
    unknown = set(names) - set(EFFECTS)
    if unknown:
        raise ValueError(f"unknown effects: {', '.join(sorted(unknown))}")
    for key in ("comp_delay_rise_s", "comp_delay_fall_s"):
        if key not in params:
            raise ValueError(f"parameters lack {key}; measure them again with the model bench")
    result = dict(params)
    if "noise" in names:
        result.update(noise_white_a2hz=0.0, noise_flicker_a2=0.0)
    for ota in ("OTA1", "OTA2"):
        if ota in names:
            prefix = ota.lower()
            result.update({f"{prefix}_gain": IDEAL_GAIN, f"{prefix}_ugf_hz": IDEAL_UGF_HZ})
            result.pop(f"{prefix}_pole_hz", None)
    if "offsets and memory" in names:
        result.update(ota1_offset_v=0.0, ota2_offset_v=0.0, comp_offset_v=0.0,
                      comp_memory_v=0.0)
    symmetric = "DAC1 up/down asymmetry" in names
    if symmetric:
        current = (params["dac1_sink_a"] + params["dac1_source_a"]) / 2
        result.update(dac1_sink_a=current, dac1_source_a=current)
    if "DAC2 delay" in names:
        result["dac2_delay_s"] = 0.0
    if "DAC1 array delay" in names:
        result["dac1_array_delay_s"] = 0.0
    result["dac1_delay_sink_s"], result["dac1_delay_source_s"] = dac_edges(
        params, symmetric, "driver delay" not in names, "comparator delay" not in names)
    return result


def record(task):
    """Noise-to-signal ratio of one record on the model."""
    params, level, tone_bin, seed, noise, runner = task
    ifs = sweeps.full_scale(params)
    band = sndr.band_bin(CLOCKS, params["fs_hz"], BAND_HZ)
    current = sweeps.tone_current(10 ** (level / 20) * ifs, tone_bin, CLOCKS, -SETTLE,
                                  CLOCKS + SETTLE)
    result = runner(params, current, noise=noise, seed=seed)
    item = sndr.measure(result["bits"][SETTLE:], tone_bin, band, CLOCKS)
    return item.noise / item.signal if item.signal > 0 else math.inf


def ratios(params, runner, pool=None, tone_bins=TONE_BINS, levels=LEVELS_DBFS, noise=True):
    """Table of noise-to-signal ratios, one row a level and one column a tone."""
    tasks = [(params, level, tone_bin, sweeps.seed_of(j, k), noise, runner)
             for j, level in enumerate(levels) for k, tone_bin in enumerate(tone_bins)]
    values = pool.map(record, tasks) if pool is not None else [record(task) for task in tasks]
    return np.array(values).reshape(len(levels), len(tone_bins))


def peak(table, levels=LEVELS_DBFS):
    """Peak of the tone-averaged SNDR as (dbfs, sndr_db)."""
    curve = -10 * np.log10(np.asarray(table).mean(axis=1))
    best = int(np.argmax(curve))
    return levels[best], float(curve[best])


def bootstrap(tables, draws=BOOTSTRAP_DRAWS, seed=5):
    """Spread of each table's peak, and of each peak less the first's, over tones drawn again.

    Every table is drawn with the same tones, so the differences keep the
    pairing that the budget relies on.
    """
    rng = np.random.default_rng(seed)
    count = tables[0].shape[1]
    peaks = []
    for _ in range(draws):
        pick = rng.integers(0, count, count)
        peaks.append([np.max(-10 * np.log10(table[:, pick].mean(axis=1))) for table in tables])
    peaks = np.array(peaks)
    return peaks.std(axis=0), (peaks - peaks[:, :1]).std(axis=0)


def corner_budget(params, runner, pool=None, log=print):
    """Peak SNDR of the whole model, with each effect taken away alone, and accumulated."""
    settings = [("model", ())]
    settings += [(f"without {name}", (name,)) for name in EFFECTS]
    settings += [(f"without {', '.join(EFFECTS[:k + 1])}", EFFECTS[:k + 1])
                 for k in range(1, len(EFFECTS))]
    rows = []
    tables = []
    for label, names in settings:
        table = ratios(without(params, names), runner, pool, noise="noise" not in names)
        level, value = peak(table)
        tables.append(table)
        rows.append({"setting": label, "effects_off": list(names), "sndr_db": value,
                     "dbfs": level})
        log(f"loss: {params['corner']:<8} {label[:70]:<70} {value:6.2f} dB at {level:5.1f} dBFS")
    spread, paired = bootstrap(tables)
    for row, alone, pair in zip(rows, spread, paired):
        row["bootstrap_db"] = float(alone)
        row["paired_bootstrap_db"] = float(pair)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudel.loss")
    parser.add_argument("--params", required=True,
                        help="folder with CORNER/model_params.json, from the model bench")
    parser.add_argument("--corners", default=",".join(sweeps.CORNERS))
    parser.add_argument("--json", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    results = {}
    with Pool(args.jobs) as pool:
        for corner in args.corners.split(","):
            params = sweeps.load_params(Path(args.params) / corner / "model_params.json")
            scaled, _ = sweeps.silicon(params)
            results[corner] = corner_budget(scaled, sweeps.model_runner, pool)
    Path(args.json).write_text(json.dumps(results, indent=1) + "\n")
    print(f"loss: wrote {args.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
