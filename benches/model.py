"""Peak SNDR on the model with this corner's block parameters, and the +-1 uA checks."""

import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rudel import params, sndr, sweeps  # noqa: E402

# Amplitudes around the peak, dBFS of the silicon full scale, and two tones
LEVELS_DBFS = (-20.0, -10.0, -6.0, -5.0, -4.0, -3.5, -3.0, -2.5, -2.0, -1.5)
TONE_BINS = sweeps.TONE_BINS
INPUT_MAX_A = 1e-6
# DC inputs: settling and measured clocks
DC_SETTLE = 512
DC_CLOCKS = 4096
# A level that the loop converts within 2 % of full scale is not overloaded
DC_LIMIT_PCT = 2.0


def dc_error_pct(block, level_a, ifs, seed):
    """Density error of a DC input on the model with noise, percent of full scale."""
    held = sweeps.held_density(block, level_a, ifs, seed, DC_SETTLE, DC_CLOCKS)
    return 100 * abs(held - level_a / ifs)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])

    # block parameters at this corner, then the silicon factor of res_xhigh_po
    block = params.from_signoff()
    silicon, factor = sweeps.silicon(block)
    ifs = sweeps.full_scale(silicon)
    print(f"model: res_xhigh_po silicon factor {factor:.4f} at {block['temp_c']:g} C on "
          "RDAC1, the dummy, the resonator and DAC2's arms from dac (ngspice simulates the "
          "27 C value)")
    print(f"ifs_silicon_ua = {ifs * 1e6:.4f}")

    # amplitude sweep through the peak and through the 1 uA point
    level_1ua = 20 * math.log10(INPUT_MAX_A / ifs)
    levels = sorted(set(LEVELS_DBFS) | {round(level_1ua, 3)})
    rows = sweeps.sweep_corner(silicon, levels, sweeps.model_runner, tone_bins=TONE_BINS,
                               log=lambda text: print("model:" + text))
    level, value = sndr.peak([(row["dbfs"], row["sndr_db"]) for row in rows])
    print(f"sndr_peak_db = {value:.3f}")
    print(f"sndr_peak_dbfs = {level:.3f}")

    # the +-1 uA tone
    row = min(rows, key=lambda item: abs(item["dbfs"] - level_1ua))
    print(f"model: 1 uA is {level_1ua:.2f} dBFS of the silicon full scale")
    print(f"sndr_1ua_db = {row['sndr_db']:.3f}")
    print(f"x1_peak_1ua_mv = {row['x1_peak_v'] * 1e3:.2f}")
    print(f"x2_peak_1ua_mv = {row['x2_peak_v'] * 1e3:.2f}")

    # +1 uA and -1 uA held, which a loop past its stable range cannot follow
    errors = {}
    for name, level_a, seed in (("pos", INPUT_MAX_A, 901), ("neg", -INPUT_MAX_A, 902)):
        errors[name] = dc_error_pct(silicon, level_a, ifs, seed)
        print(f"model: {level_a * 1e6:+.1f} uA held: density error {errors[name]:.4f} % of full scale")
    worst = max(errors.values())
    print(f"dc_1ua_err_pct = {worst:.4f}")
    (run / "model_result.json").write_text(json.dumps(
        {"silicon_factor": factor, "ifs_silicon_a": ifs, "sndr_peak_db": value,
         "sndr_peak_dbfs": level, "sndr_1ua_db": row["sndr_db"], "dc_1ua_err_pct": worst,
         "sweep": [{key: item[key] for key in ("dbfs", "sndr_db", "x1_peak_v", "x2_peak_v")}
                   for item in rows]}, indent=1) + "\n")
    if worst > DC_LIMIT_PCT:
        raise SystemExit(f"error: +-1 uA overloads the loop at this corner's silicon full scale "
                         f"({worst:.2f} % of full scale)")


if __name__ == "__main__":
    main()
