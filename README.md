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
the band. The ratio of the loop's coefficients, 1.89 at the typical corner,
runs from 1.58 at ff_hot to 2.28 at ss_cold in silicon. With the resonator
the ideal loop peaks at 75.3, 74.3 and 73.2 dB at tt, ss_cold and ff_hot in
silicon, against 72.2, 72.2 and 71.6 dB without it (`make budget`). The
real-number model, with every block's parameters measured at the corner,
puts the peak SNDR 0.3 to 2.1 dB lower.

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
                                 rudel_bias (constant gm) --> ib1, ib2, ib3 (pin)
```

dout is 1 while DAC1 sinks current from iin, so the mean of the stream, taken as
+-1, follows the electrode current with a positive sign.

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone of
commit 76e54ce, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res
and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). The five leaf
configurations ended SIGNOFF PASS. `signoff run signoff/rudel.toml` ended
SIGNOFF OPEN, with every row of the specification met and only the
decimator's rows open, which `signoff/pending` lists as not built. The run
took 8 min 53 s on 8 cores and 42.7 CPU-minutes of user and system time
(`/usr/bin/time` around `.ci/run`). One run left the physical range and met
its rows on the bench's repeat: the mod run at ss_cold.

Each drawn cell, alone (`signoff/CELL.toml`): zero DRC errors in KLayout's
deck and Magic's full rules, an LVS match, a capacitance-only extraction, and
the cell's row on that extraction. rudel_int1's planted layout fault was
caught.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| ota1_ugf (rudel_int1, int1 bench, 10 uA bias from the bench) | at least 40 MHz | 59.1 MHz | 61.1 MHz | 54.6 MHz | extracted |
| loop2_pm (rudel_int2, int2 bench) | at least 55 deg | 74.7 deg | 77.4 deg | 74.5 deg | extracted |
| startup (rudel_bias) | at least 1 uA | 9.93 uA | 7.61 uA | 14.73 uA | extracted |
| comparator_delay (rudel_comparator, project row) | at most 2 ns | 1.05 ns | 1.63 ns | 0.80 ns | extracted |
| dac_skew (rudel_dac_driver, project row) | at most 50 ps | 24.9 ps | 23.6 ps | 20.2 ps | extracted |

The whole design (`signoff/rudel.toml`). Rows marked extracted simulate all
five cells from their extractions, joined by the hand-written top level. Rows
marked model come from the real-number model with the block parameters
measured at that corner, and silicon means with res_xhigh_po's temperature
coefficient put back (the datasheet says how).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sndr: peak SNDR in 80 kHz | at least 70 dB | 73.2 dB | 72.3 dB | 72.9 dB | model, silicon |
| sndr_typ (stretch) | at least 74 dB at tt | 73.2 dB, not met |  |  | model, silicon |
| model_agreement: density, model against transistors | at most 1.5 % | 0.67 % | 0.25 % | 0.61 % | model and extracted |
| dc_1ua (project row): +-1 uA held, density error | at most 2 % | 0.22 % | 0.19 % | 0.25 % | model, silicon |
| SNDR at a 1 uA sine, peak x1 and x2 (printed, R22) |  | 72.1 dB, 77 mV, 148 mV | 71.7 dB, 63 mV, 104 mV | 70.3 dB, 109 mV, 253 mV | model, silicon |
| noise: input noise of the whole modulator, 0.1 Hz to 80 kHz (.noise estimate, resistor values as simulated) | at most 110 pA | 93.2 pA | 89.8 pA | 104.9 pA | extracted |
| noise_typ (stretch) | at most 85 pA at tt | 93.2 pA, not met |  |  | extracted |
| ota1_ugf | at least 40 MHz | 58.3 MHz | 46.8 MHz | 78.2 MHz | extracted |
| loop1_pm | at least 55 deg | 71.2 deg | 71.3 deg | 72.7 deg | extracted |
| cmfb1_pm | at least 50 deg | 81.4 deg | 89.1 deg | 85.5 deg | extracted |
| loop2_pm | at least 55 deg | 74.7 deg | 73.5 deg | 79.1 deg | extracted |
| cmfb2_pm | at least 50 deg | 88.3 deg | 91.4 deg | 88.9 deg | extracted |
| startup: Iref after a ramp of the whole modulator from 0 V | at least 1 uA | 9.93 uA | 7.61 uA | 14.73 uA | extracted |
| startup_int1 (project row): rudel_int1 supply current after that ramp | at least 150 uA | 320 uA | 246 uA | 475 uA | extracted |
| function_tt: density error, whole modulator | at most 2 % at tt | 0.43 % |  |  | extracted |
| density_pos: +0.5 of full scale | at most 2 % | 0.42 % | 0.41 % | 0.40 % | extracted |
| density_neg: -0.5 of full scale | at most 2 % | 0.43 % | 0.43 % | 0.53 % | extracted |
| density_mismatch: 5 fixed-seed samples at tt | at most 2 % | 0.33 to 0.53 % |  |  | extracted |
| power | at most 1.1 mW at tt | 0.863 mW |  |  | extracted |
| x2_swing (project row): peak of x2 over both levels | at most 400 mV | 109 mV | 79 mV | 217 mV | extracted |
| comparator_delay (project row): clock to q at 10 mV | at most 2 ns | 1.03 ns | 1.59 ns | 0.80 ns | extracted |
| dac_skew (project row) | at most 50 ps | 35.5 ps | 34.4 ps | 29.2 ps | extracted |
| comparator_memory (project row) | at most 1 mV | below 0.008 mV | below 0.008 mV | below 0.008 mV | extracted |
| dac2_delay (project row) | at most 1 ns | 0.43 ns | 0.55 ns | 0.33 ns | extracted |

Both planted circuit faults were caught: the bias start-up device draining
the wrong line fails startup, and DAC2's shunts placed from the narrower
resistor symbol fail sndr (68.5 dB at ss_cold; 70.3 dB at tt and at
ff_hot).

The whole modulator converts at every corner on transistors. The figure shows
the mod run at tt from the same CI run: 50 settling and 200 measured clocks at
-0.5 and at +0.5 of full scale, with the input current per clock and the
running density.

![mod bench at tt](doc/mod_tt.png)

The noise row is the input noise of the whole modulator: the `noise` bench
reads it at x2, the comparator's input, so that the second integrator's
noise counts beside the first's. Every noise figure is an estimate from
ngspice's `.noise`, since ngspice has no periodic noise analysis. ngspice's
res_xhigh_po makes no thermal noise, so the bench adds the 4kT/R of the DAC1
and dummy arrays, of the resonator's T-networks and of DAC2's res_xhigh_po
arms through linear stand-ins whose values it measures in the same deck.

## Layout

rudel_int1 is drawn by `layout/rudel_int1.tcl` in Magic from the PDK's own
device generators, with every wire placed by the script. The input pair is
split into four groups a side in a common-centroid arrangement with dummy
fingers and a guard ring, and the sinks, loads and cascodes are interleaved as
matched pairs. The eight Cint units form one array with iin and idum units
alternating, each top plate on its virtual ground. The DAC1 and dummy units
share one resistor array with a dummy unit at each end. Every port and every
inner net carries its schematic name as a label. The cell is 118.5 x 145.3 um.
The plot below shows it beside the other four drawn cells, each drawn by its
own script in the same way (`make layout-plot` on commit 76e54ce).

![the five drawn cells](doc/layout.png)

The loop benches simulate the cell from `make extract`, Magic's
capacitance-only extraction with the parallel fingers of each device merged,
which halves the time of a mod run against the finger-by-finger netlist
(5.8 against 11.0 CPU-minutes for one mod run at ff_hot, R18 of the design
review).

## Ports

The ports are iin, idum, clk, vcm, vref, dout, doutb, ib3, vdd and vss. ib3
sources the bias current of a counter-electrode driver, which is not part of
the IP, and may be left open without one. The datasheet, `doc/datasheet.rst`,
states what the IP expects of each, and of vref, vcm and clk in particular.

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

`make test` runs the unit tests with pytest, then `signoff run` on every
configuration in `signoff/`, side by side, each whole. Only a run whose last
line reads SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet are listed in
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
its figures are recorded in the Crossings document in doc/. `make layout-plot` draws `doc/layout.png` from
the GDS of every drawn cell.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and symbols |
| spice/ | The hand-written top level |
| layout/ | Magic layout and extraction scripts for the five drawn cells, and the plot script |
| benches/ | ngspice testbenches, the model and agree benches, their post scripts, and in benches/params/ the block decks that give the model its parameters |
| model/ | The real-number SystemVerilog model, its Verilator harness and make rules |
| rudel/ | Error budget, block parameters, model driver, density and SNDR measurement, sweeps, figures, finger merging and plotting, in Python |
| tests/ | Unit tests, in tests/cases/ the inputs that they use, and in tests/faults/ the planted faults |
| signoff/ | Sign-off configurations, the specification's limits and the pending list |
| crossings/ | The configuration of the crossings run |
| recovery/ | The configuration of the recovery runs |
| doc/ | Design review, design failures, crossings and figures |
