"""Density, full scale and power of the mod bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rudel import density  # noqa: E402

PERIOD = 1 / 10.24e6
FIRST_EDGE = PERIOD / 2
SETTLE = 50
MEASURED = 200
LEVEL_CLOCKS = SETTLE + MEASURED


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # read the waveforms that the deck wrote
    path = run / "mod.dat"
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
    expected = ["time", "v(clk)", "v(dout)", "i(vrs)", "psupply", "x1", "x2"]
    if names != expected:
        raise SystemExit(f"error: {path} has columns {names}, expected {expected}")
    data = np.loadtxt(path, skiprows=1)
    time, _, dout, input_current, power, _, _ = data.T
    print(f"mod: read {time.size} points up to {time[-1] * 1e6:.3f} us")

    # read the full scale that the deck measured at its operating point
    ifs_path = run / "mod.ifs"
    if not ifs_path.is_file():
        raise SystemExit(f"error: {ifs_path} is missing")
    ifs = float(ifs_path.read_text().split()[0])
    if not 0.5e-6 < ifs < 5e-6:
        raise SystemExit(f"error: full scale {ifs:.4g} A is out of range")

    # sample the stream and average the currents clock by clock
    count = 2 * LEVEL_CLOCKS
    bits = density.sample_bits(time, dout, PERIOD, FIRST_EDGE, PERIOD / 2,
                               vdd / 2, 0.2 * vdd, count)
    input_means = density.clock_means(time, input_current, PERIOD, FIRST_EDGE, count)
    power_means = density.clock_means(time, power, PERIOD, FIRST_EDGE, count)

    # refuse a run that left the physical range, such as res_xhigh_po's false state
    # whose negative resistance feeds power back into the supplies
    if power_means.min() <= 0:
        k = int(np.argmin(power_means))
        raise SystemExit(f"error: the supplies absorb {-power_means[k] * 1e3:.3g} mW at clock {k}, "
                         "a non-physical state")
    if np.abs(input_current).max() > 20 * ifs:
        raise SystemExit(f"error: the input current reaches {np.abs(input_current).max() * 1e6:.3g} uA, "
                         "a non-physical state")

    # judge both levels against the measured full scale
    errors = {}
    measured = []
    for name, start in (("neg", 0), ("pos", LEVEL_CLOCKS)):
        level = slice(start, start + LEVEL_CLOCKS)
        window = slice(start + SETTLE, start + LEVEL_CLOCKS)
        errors[name] = density.density_error_pct(bits[level], input_means[level], ifs,
                                                 SETTLE, MEASURED)
        mean = density.stream_mean(bits[level], SETTLE, MEASURED)
        print(f"mod: level {name}: density {mean:+.3f}, "
              f"input {input_means[window].mean() / ifs:+.4f} of IFS {ifs * 1e6:.4f} uA")
        measured.append(power_means[window])

    _, worst = density.worst(errors)
    print(f"err_neg_pct = {errors['neg']:.4f}")
    print(f"err_pos_pct = {errors['pos']:.4f}")
    print(f"err_max_pct = {worst:.4f}")
    print(f"power_mw = {np.concatenate(measured).mean() * 1e3:.4f}")


if __name__ == "__main__":
    main()
