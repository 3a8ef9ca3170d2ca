"""Stream and density plot of a mod bench run."""

import sys
from pathlib import Path

import numpy as np

from rudel import density

PERIOD = 1 / 10.24e6
FIRST_EDGE = PERIOD / 2
LEVEL_CLOCKS = 250
SETTLE = 50


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: python3 -m rudel.plot RUN_FOLDER OUTPUT.png [TITLE]")
    run, output = Path(argv[1]), Path(argv[2])
    title = argv[3] if len(argv) == 4 else str(run)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read the run
    data = np.loadtxt(run / "mod.dat", skiprows=1)
    time, _, dout, input_current = data.T[:4]
    ifs = float((run / "mod.ifs").read_text().split()[0])
    vdd = float(np.max(dout))
    count = 2 * LEVEL_CLOCKS
    bits = density.sample_bits(time, dout, PERIOD, FIRST_EDGE, PERIOD / 2,
                               vdd / 2, 0.2 * vdd, count)
    inputs = density.clock_means(time, input_current, PERIOD, FIRST_EDGE, count) / ifs
    print(f"plot: {count} clocks, full scale {ifs * 1e6:.4f} uA")

    # running density over each level's measured window
    running = np.full(count, np.nan)
    for start in (0, LEVEL_CLOCKS):
        window = slice(start + SETTLE, start + LEVEL_CLOCKS)
        clocks = np.arange(1, LEVEL_CLOCKS - SETTLE + 1)
        running[window] = np.cumsum(bits[window]) / clocks

    # draw the stream above the density
    clocks = np.arange(count)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2]})
    top.step(clocks, (bits + 1) / 2, where="post", linewidth=0.6, color="black")
    top.set_ylabel("dout")
    top.set_yticks([0, 1])
    bottom.plot(clocks, inputs, linewidth=0.8, color="tab:blue", label="input / IFS, per clock")
    bottom.plot(clocks, running, linewidth=1.4, color="tab:red",
                label="running density over the measured clocks")
    bottom.axvspan(0, SETTLE, color="0.9")
    bottom.axvspan(LEVEL_CLOCKS, LEVEL_CLOCKS + SETTLE, color="0.9")
    bottom.set_xlabel("clock")
    bottom.set_ylabel("fraction of full scale")
    bottom.set_ylim(-1, 1)
    bottom.legend(loc="upper left", fontsize=7)
    top.set_title(f"{title}, settling clocks shaded", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main(sys.argv)
