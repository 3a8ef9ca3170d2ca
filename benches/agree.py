"""Model against transistors: density at -0.5 and +0.5 of full scale."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rudel import density, model, params  # noqa: E402

PERIOD = 1 / 10.24e6
FIRST_EDGE = PERIOD / 2
# 50 settling and 100 measured clocks a level, against the mod bench's 200
# The charge-balance correction resolves a 100-clock window far below one bit,
# and the shorter record keeps the three agree runs out of the CI's second wave.
SETTLE = 50
MEASURED = 100
LEVEL_CLOCKS = SETTLE + MEASURED
COLUMNS = ["time", "v(clk)", "v(dout)", "i(vrs)", "psupply", "x1", "x2"]
MOD_LEVEL_CLOCKS = 250
MOD_SETTLE = 50


def shortened_mod_deck():
    """The mod bench's deck with LEVEL_CLOCKS a level, its windows moved to match."""
    text = (ROOT / "benches" / "mod.inc").read_text()

    def edge(clocks):
        return f"{(clocks + 0.5) * PERIOD * 1e6:.5f}u"

    def window(first, last):
        return f"from={edge(first)} to={edge(last)}"

    end = f"{((2 * LEVEL_CLOCKS + 0.5) * PERIOD + 23e-9) * 1e6:.4f}u"
    old_end = f"{((2 * MOD_LEVEL_CLOCKS + 0.5) * PERIOD + 23e-9) * 1e6:.1f}u"
    changes = [
        (".include ../spice/rudel_modulator.spice\n", ".include rudel_modulator.spice\n"),
        (f".param nlevel={MOD_LEVEL_CLOCKS}\n", f".param nlevel={LEVEL_CLOCKS}\n"),
        (f"tran 1n {old_end} 0 $cap\n", f"tran 1n {end} 0 $cap\n"),
        (window(MOD_SETTLE, MOD_LEVEL_CLOCKS), window(SETTLE, LEVEL_CLOCKS)),
        (window(MOD_LEVEL_CLOCKS + MOD_SETTLE, 2 * MOD_LEVEL_CLOCKS),
         window(LEVEL_CLOCKS + SETTLE, 2 * LEVEL_CLOCKS)),
    ]
    for old, new in changes:
        if old not in text:
            raise SystemExit(f"error: benches/mod.inc no longer holds '{old.strip()}'")
        text = text.replace(old, new)
    return text


def run_transistors(run, header, netlist):
    """Run the mod bench's deck, shortened, on the cells of this bench."""
    (run / "agree_mod.inc").write_text(shortened_mod_deck())
    for part in ("mod_supplies.inc", "step_markers.inc", "mod_loop.inc", "decimator_input.inc"):
        (run / part).write_text((ROOT / "benches" / part).read_text())
    (run / "rudel_modulator.spice").write_text((ROOT / "spice" / "rudel_modulator.spice").read_text())
    deck = run / "agree_mod.sp"
    deck.write_text("* RUDEL agree, the transistor modulator\n"
                    f".include {header}\n"
                    f".include {netlist}\n"
                    ".param ilevel=0\n"
                    ".include agree_mod.inc\n"
                    ".end\n")
    log = run / "agree_mod.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise SystemExit(f"error: the transistor run failed (exit {status}), see {log}")
    for marker in ("error", "timestep too small", "simulation(s) aborted", "no such vector"):
        if marker in text.lower():
            raise SystemExit(f"error: the transistor run reports '{marker}', see {log}")
    return log


def read_record(run, vdd):
    """Bits, input current, x1 and x2 of the transistor run, one value a clock."""
    path = run / "mod.dat"
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
    if names != COLUMNS:
        raise SystemExit(f"error: {path} has columns {names}, expected {COLUMNS}")
    data = np.loadtxt(path, skiprows=1)
    time, _, dout, current, _, x1, x2 = data.T
    count = 2 * LEVEL_CLOCKS
    bits = density.sample_bits(time, dout, PERIOD, FIRST_EDGE, PERIOD / 2,
                               vdd / 2, 0.2 * vdd, count)
    currents = density.clock_means(time, current, PERIOD, FIRST_EDGE, count)
    edges = FIRST_EDGE + PERIOD * np.arange(count + 1)
    if edges[-1] > time[-1]:
        raise SystemExit("error: the transistor record ends before its last clock edge")
    x1_edges = np.interp(edges, time, x1)
    x2_edges = np.interp(edges, time, x2)
    ifs = float((run / "mod.ifs").read_text().split()[0])
    return bits, currents, x1_edges, x2_edges, ifs


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block parameters at this corner, at the resistor values that ngspice simulates
    block = params.from_signoff()
    print("agree: resistors at the values that the transistors simulate "
          "(res_xhigh_po at its 27 C value, no silicon temperature factor)")

    # transistor run, then the same record for the model
    run_transistors(run, header, netlist)
    bits, currents, x1_tr, x2_tr, ifs = read_record(run, vdd)
    start = {"x1_v": float(x1_tr[0]), "x2_v": float(x2_tr[0]), "bit": 1}
    # one more clock, so that the model's x1 at the last window's end exists
    result = model.run(block, np.append(currents, currents[-1]), noise=False, seed=1,
                       start=start)

    # densities with the charge-balance correction, each level's measured window
    worst = 0.0
    for name, first in (("neg", 0), ("pos", LEVEL_CLOCKS)):
        lo = first + SETTLE
        hi = first + LEVEL_CLOCKS
        transistors = density.window_density(bits, x1_tr, x2_tr, lo, hi, block["cint_f"], ifs,
                                             PERIOD, block["rres_ohm"])
        modelled = density.window_density(result["bits"], result["x1_v"], result["x2_v"], lo, hi,
                                          block["cint_f"], ifs, PERIOD, block["rres_ohm"])
        diff = 100 * abs(transistors - modelled)
        worst = max(worst, diff)
        print(f"agree: level {name}: transistors {transistors:+.5f}, model {modelled:+.5f}, "
              f"input {currents[lo:hi].mean() / ifs:+.5f} of IFS {ifs * 1e6:.4f} uA")
        print(f"diff_{name}_pct = {diff:.4f}")
    print(f"diff_pct = {worst:.4f}")
    (run / "agree.json").write_text(json.dumps({"diff_pct": worst}) + "\n")


if __name__ == "__main__":
    main()
