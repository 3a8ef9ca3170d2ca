# RUDEL

RUDEL is a current-input continuous-time delta-sigma modulator for the working
electrode of an electrochemical sensor, on SKY130. The electrode current enters
the virtual ground of the first integrator directly, with no input resistor, and
a second-order CIFB loop with a 1-bit quantizer and a resistor DAC balances it.
The output is a 1-bit stream at 10.24 MHz for a 0.1 Hz to 80 kHz band. Full
scale is the DAC1 current, 0.6 V over RDAC1 = 375 kOhm, or 1.6 uA at the
typical corner. By the error budget, the specified +-1 uA is at most 0.77 of
full scale at every corner, with the silicon temperature rise of the resistor
at 0 C included, which is inside the 0.8 at which a second-order single-bit
loop overloads.

A resonator feeds x2 back into iin and idum through a T-network of
res_xhigh_po in rudel_int2, which puts a zero of the noise transfer function in
the band. The ratio of the loop's coefficients, 2.1 at the typical corner,
follows the absolute RC product, which in silicon spans about 2.1 : 1 over the
corners. With the resonator the ideal loop peaks at 75.0, 72.8 and 73.2 dB at
tt, ss_cold and ff_hot in silicon, against 72.4, 70.6 and 70.0 dB without it
(`make budget`). The real-number model, with every block's parameters
measured at the corner, puts the peak SNDR 2 to 3 dB lower.

The datasheet, `doc/datasheet.rst`, is the user guide: what the IP expects at
its pins, its figures at each corner with their sources, its curves, and its
recovery after power-up, an overload and a stopped clock.

```
            vcm (0.6 V)      vref (1.2 V)                clk (10.24 MHz)
                |                |                            |
  electrode     |   +--------------------+    +----------+   +-----------+
  iin --------->+---| rudel_int1         |x1  |rudel_int2|x2 | rudel_    |--> dout
  dummy         |   | OTA1, CMFB, Cint,  |--->| OTA2,    |-->| comparator|--> doutb
  idum -------->+---| DAC1, dummy array  |    | R2, C2,  |   | StrongARM |
                    +--------------------+    | DAC2     |   | SR latch  |
                          ^ dac               +----------+   +-----------+
                          |                      ^ dac, dacb      | q, qb
                          +----------------------+---- rudel_dac_driver
                                 rudel_bias (constant gm) --> ib1, ib2
```

dout is 1 while DAC1 sinks current from iin, so the mean of the stream, taken as
+-1, follows the electrode current with a positive sign.

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone of
commit 7ea4a8e, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res
and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). `signoff run
signoff/rudel_int1.toml` and `signoff run signoff/rudel.toml` both ended SIGNOFF
PASS. The run took 19 min 22 s on 8 cores and 104.7 CPU-minutes of user time
(the shell's `time` around `.ci/run`). No run fell into res_xhigh_po's false
state or needed its repeat; R2 and DAC2 of rudel_int2, where a mismatch sample
had met that state, are res_high_po since that commit (Design failures).

The drawn first integrator, alone (`signoff/rudel_int1.toml`): zero DRC errors
in KLayout's deck and Magic's full rules, an LVS match, a capacitance-only
extraction with 1920 fF of wiring, and its layout fault caught.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| ota1_ugf (int1 bench, 10 uA bias from the bench) | at least 40 MHz | 59.1 MHz | 61.1 MHz | 54.6 MHz | extracted |

The whole design (`signoff/rudel.toml`). In the rows marked extracted,
rudel_int1 is simulated from its extraction and the other cells from their
schematics; signoff prints every row as met on the schematic, because the
other cells are schematics. Rows marked model come from the real-number model
with the block parameters measured at that corner, and silicon means with
res_xhigh_po's temperature coefficient put back (the datasheet says how).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sndr: peak SNDR in 80 kHz | at least 70 dB | 72.2 dB | 70.8 dB | 70.6 dB | model, silicon |
| sndr_typ (stretch) | at least 74 dB at tt | 72.2 dB, not met |  |  | model, silicon |
| model_agreement: density, model against transistors | at most 1.5 % | 0.65 % | 0.45 % | 0.03 % | model and extracted |
| dc_1ua (project row): +-1 uA held, density error | at most 2 % | 0.15 % | 0.15 % | 0.14 % | model, silicon |
| SNDR at a 1 uA sine, peak x1 and x2 (printed, R22) |  | 71.4 dB, 77 mV, 147 mV | 70.3 dB, 74 mV, 122 mV | 70.3 dB, 109 mV, 278 mV | model, silicon |
| noise: input noise, 0.1 Hz to 80 kHz (.noise estimate) | at most 110 pA | 80.8 pA | 73.4 pA | 95.7 pA | extracted |
| noise_typ (stretch) | at most 85 pA at tt | 80.8 pA |  |  | extracted |
| ota1_ugf | at least 40 MHz | 57.9 MHz | 46.5 MHz | 77.5 MHz | extracted |
| loop1_pm | at least 55 deg | 71.0 deg | 71.0 deg | 72.3 deg | extracted |
| cmfb1_pm | at least 50 deg | 81.2 deg | 89.0 deg | 85.7 deg | extracted |
| loop2_pm | at least 55 deg | 69.9 deg | 69.3 deg | 72.4 deg | schematic |
| cmfb2_pm | at least 50 deg | 143.1 deg | 137.0 deg | 143.8 deg | schematic |
| startup: Iref after a ramp of the whole modulator from 0 V | at least 1 uA | 9.96 uA | 7.63 uA | 14.76 uA | extracted |
| startup_int1 (project row): rudel_int1 supply current after that ramp | at least 150 uA | 321 uA | 246 uA | 476 uA | extracted |
| function_tt: density error, whole modulator | at most 2 % at tt | 0.55 % |  |  | extracted |
| density_pos: +0.5 of full scale | at most 2 % | 0.55 % | 0.49 % | 0.44 % | extracted |
| density_neg: -0.5 of full scale | at most 2 % | 0.35 % | 0.41 % | 0.47 % | extracted |
| density_mismatch: 5 fixed-seed samples at tt | at most 2 % | 0.40 to 0.45 % |  |  | extracted |
| power | at most 1.1 mW at tt | 0.821 mW |  |  | extracted |
| comparator_delay (project row): clock to q at 10 mV | at most 2 ns | 0.64 ns | 0.96 ns | 0.51 ns | schematic |
| dac_skew (project row) | at most 50 ps | 27.5 ps | 36.9 ps | 18.8 ps | schematic |
| comparator_memory (project row) | at most 1 mV | below 0.008 mV | below 0.008 mV | below 0.008 mV | schematic |
| dac2_delay (project row) | at most 1 ns | 0.25 ns | 0.33 ns | 0.18 ns | schematic |

Both planted circuit faults were caught: the bias start-up device draining
the wrong line fails startup, and DAC2's shunts placed from the narrower
resistor symbol fail sndr (67.8 dB at ss_cold; 70.1 dB at tt and 72.1 dB at
ff_hot).

The whole modulator converts at every corner on transistors. The figure shows
the mod run at tt from the CI run on commit 7ea4a8e, with the extracted rudel_int1: 50
settling and 200 measured clocks at -0.5 and at +0.5 of full scale, with the
input current per clock and the running density.

![mod bench at tt](doc/mod_tt.png)

Every noise figure is an estimate from ngspice's `.noise`, since ngspice has no
periodic noise analysis. ngspice's res_xhigh_po makes no thermal noise, so the
`noise` bench adds the 4kT/R of the DAC1 and dummy arrays and of the
resonator's T-networks through linear stand-ins whose values it measures in
the same deck.

## Layout

rudel_int1 is drawn by `layout/rudel_int1.tcl` in Magic from the PDK's own
device generators, with every wire placed by the script. The input pair is
split into four groups a side in a common-centroid arrangement with dummy
fingers and a guard ring, and the sinks, loads and cascodes are interleaved as
matched pairs. The eight Cint units form one array with iin and idum units
alternating, each top plate on its virtual ground. The DAC1 and dummy units
share one resistor array with a dummy unit at each end. Every port and every
inner net carries its schematic name as a label. The cell is 118.5 x 145.3 um
(its plot below, `make layout-plot` on commit 5714ad3; the script has not
changed since).

![rudel_int1 layout](doc/rudel_int1_layout.png)

The loop benches simulate the cell from `make extract`, Magic's
capacitance-only extraction with the parallel fingers of each device merged,
which halves the time of a mod run against the finger-by-finger netlist
(5.8 against 11.0 CPU-minutes for one mod run at ff_hot, R18 of the design
review).

## Ports

The ports are iin, idum, clk, vcm, vref, dout, doutb, vdd and vss. The
datasheet, `doc/datasheet.rst`, states what the IP expects of each, and of
vref, vcm and clk in particular.

## Using it

You need ngspice, xschem, Magic, netgen, Verilator, Python 3 with numpy,
scipy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool, on your PATH. KLayout's Python module is needed only
to plot the layout.

Build the schematic netlists, the layout, its extraction and the
real-number model into `build/`:

    make netlist layout extract model

Run the modulator at the typical corner and plot its stream and density into
`doc/mod_tt.png`:

    make sim

Run the tests, which is what CI runs:

    make test

`make test` runs the unit tests with pytest, then `signoff run
signoff/rudel_int1.toml` and `signoff run signoff/rudel.toml`, each whole. Only a run whose last line reads SIGNOFF PASS is
signed off. Rows and parts that are not met or not built yet are listed in
`signoff/pending`, and while any stands there the run ends SIGNOFF OPEN.

`make budget` prints the error budget that sized the design. `make
sndr-sweep` and `make dr-sweep` run long-record SNDR and dynamic-range sweeps
on the model at each corner and write their CSV and PNG into doc/, and `make
datasheet-figures` the datasheet's spectrum, DC transfer and noise curves;
each first runs the model bench at the three corners for its parameters.
`make recovery` runs the whole modulator after power-up, an overload and a
stopped clock, outside CI, and `make noise-compare RUN="..."` sets the budget's
noise equation against the noise bench of a finished sign-off run. `make crossings`
runs the block benches at the crossings of the specification's ranges and the
whole modulator at +-1 uA at the slow corner, outside CI, and
its figures are recorded in the Crossings document in doc/. `make layout-plot` draws `doc/rudel_int1_layout.png` from
the GDS.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and symbols |
| spice/ | The hand-written top level |
| layout/ | Magic layout and extraction scripts for rudel_int1, and its plot |
| benches/ | ngspice testbenches, the model and agree benches, their post scripts, and in benches/params/ the block decks that give the model its parameters |
| model/ | The real-number SystemVerilog model, its Verilator harness and make rules |
| rudel/ | Error budget, block parameters, model driver, density and SNDR measurement, sweeps, figures, finger merging and plotting, in Python |
| tests/ | Unit tests, in tests/cases/ the inputs that they use, and in tests/faults/ the planted faults |
| signoff/ | Sign-off configurations, the specification's limits and the pending list |
| crossings/ | The configuration of the crossings run |
| recovery/ | The configuration of the recovery runs |
| doc/ | Design review, design failures, crossings and figures |
