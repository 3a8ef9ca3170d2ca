"""Recovery of the modulator after power-up, an overload and a stopped clock."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rudel import density  # noqa: E402

PERIOD = 1 / 10.24e6
FIRST_EDGE = PERIOD / 2
CLOCKS = 500
# x1 and x2 count as recovered once they stay within twice their normal peaks
# In normal conversion x2 reaches 1.7 times its peak over a 100-clock window
# now and then, and in an overload or a stop it reaches ten times or more.
MARGIN = 2.0

# Each case: its events as (name, first clock after the event, clock where the
# segment ends), and the window of normal conversion that sets the peaks
CASES = {
    "overload": {"events": [("overload_pos", 150, 300), ("overload_neg", 350, 500)],
                 "normal": (30, 100)},
    "clock": {"events": [("clock_stop", 250, 500)], "normal": (30, 150)},
    "powerup": {"events": [("powerup", None, 500)], "normal": (300, 500)},
}


def recovered_at(x1, x2, peaks, first, end):
    """First clock from which x1 and x2 stay within MARGIN of their normal peaks."""
    inside = (np.abs(x1[first:end]) <= MARGIN * peaks[0]) & (np.abs(x2[first:end]) <= MARGIN * peaks[1])
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return first
    last = first + int(outside[-1]) + 1
    if last >= end - 20:
        raise SystemExit(f"error: x1 or x2 is still outside its normal range at clock {last}")
    return last


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    case = sys.argv[1] if len(sys.argv) == 2 else ""
    if case not in CASES:
        raise SystemExit(f"error: unknown recovery case {case}")

    # read the run, one value a clock
    path = run / "recovery.dat"
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    columns = dict(zip(names, data.T))
    for name in ("time", "v(dout)", "i(vrs)", "x1", "x2"):
        if name not in columns:
            raise SystemExit(f"error: {path} has no column {name}")
    time = columns["time"]
    edges = FIRST_EDGE + PERIOD * np.arange(CLOCKS)
    x1 = np.interp(edges, time, columns["x1"])
    x2 = np.interp(edges, time, columns["x2"])

    # the stream from the first clock with the supply at 90 %, where dout has full levels
    start = 0
    if "v(vdd)" in columns:
        supply = np.interp(edges, time, columns["v(vdd)"])
        start = int(np.flatnonzero(supply >= 0.9 * vdd)[0])
    bits = np.zeros(CLOCKS, dtype=np.int8)
    bits[start:] = density.sample_bits(time, columns["v(dout)"], PERIOD, edges[start],
                                       PERIOD / 2, vdd / 2, 0.2 * vdd, CLOCKS - start)
    currents = density.clock_means(time, columns["i(vrs)"], PERIOD, FIRST_EDGE, CLOCKS)

    # normal peaks of x1 and x2
    lo, hi = CASES[case]["normal"]
    peaks = (np.abs(x1[lo:hi]).max(), np.abs(x2[lo:hi]).max())
    print(f"recovery: {case}, normal peaks x1 {peaks[0] * 1e3:.1f} mV and "
          f"x2 {peaks[1] * 1e3:.1f} mV over clocks {lo} to {hi}")

    # clocks from the end of each event to normal conversion
    for name, first, end in CASES[case]["events"]:
        if first is None:
            # power-up: count from the clock at which the supply reaches 90 %
            first = start
        back = recovered_at(x1, x2, peaks, first, end)
        tail = slice(end - 100, end)
        mean = bits[tail].mean()
        print(f"recovery: {name}: x1 and x2 normal from clock {back}, "
              f"density {mean:+.3f} over clocks {end - 100} to {end} "
              f"at {currents[tail].mean() * 1e6:+.4f} uA")
        print(f"{name}_clocks = {back - first}")
        ifs_path = run / "recovery.ifs"
        if ifs_path.is_file():
            ifs = float(ifs_path.read_text().split()[0])
            error = 100 * abs(mean - currents[tail].mean() / ifs)
            print(f"{name}_err_pct = {error:.3f}")


if __name__ == "__main__":
    main()
