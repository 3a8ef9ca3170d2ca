RUDEL datasheet
===============

RUDEL turns the current of an electrochemical sensor's working electrode into
a 1-bit stream. It is a current-input, continuous-time, second-order
delta-sigma modulator on SKY130 for impedance spectroscopy and
chronoamperometry: you connect the electrode to ``iin``, a matched dummy to
``idum``, give it a 10.24 MHz clock, a 1.2 V reference and a 0.6 V common
mode, and decimate ``dout`` over your band. The stream's mean, taken as +-1,
is the electrode current over full scale, with a positive sign.

This guide tells you what the IP expects at its pins, what it achieves at each
corner and where each figure comes from, and how it behaves after power-up, an
overload and a stopped clock.

How it works
------------

::

              vcm (0.6 V)      vref (1.2 V)                clk (10.24 MHz)
                  |                |                            |
    electrode     |   +--------------------+    +----------+   +-----------+
    iin --------->+---| rudel_int1         |x1  |rudel_int2|x2 | rudel_    |--> dout
    dummy         |   | OTA1, CMFB, Cint,  |--->| OTA2,    |-->| comparator|--> doutb
    idum -------->+---| DAC1, dummy array  |    | R2, C2,  |   | StrongARM |
                      +--------------------+    | DAC2,    |   | SR latch  |
                            ^ dac     ^         | resonator|   +-----------+
                            |         +---------+----------+        | q, qb
                            |                      ^ dac, dacb      |
                            +----------------------+---- rudel_dac_driver
                                   rudel_bias (constant gm) --> ib1, ib2, ib3 (pin)

The electrode current flows straight into the virtual ground of the first
integrator, with no input resistor. A 1-bit NRZ DAC of res_xhigh_po resistors
(DAC1, 375 kOhm) returns full scale, 0.6 V over DAC1, into the same node, so
full scale is about 1.6 uA at the typical corner. The second integrator takes
x1 through R2, of res_high_po, and the DAC through a double T-network (DAC2)
whose arms from dac and dacb are res_xhigh_po, so that its value follows
DAC1's, and whose shunts and arms at OTA2's summing nodes are res_high_po,
whose kit model has no voltage term that could give a false operating point
there (Design failures). A resonator, a
T-network of res_xhigh_po from x2 back into iin and idum, puts a zero of the
noise transfer function in the band. The comparator decides on x2 at each
rising clock edge, and its latch holds the bit for the whole clock.

The loop's coefficient ratio a2/(a1 c1) is 1.89 at the typical corner. In
silicon it runs from 1.58 at ff_hot to 2.28 at ss_cold, about 1.44 : 1, with
res_xhigh_po's +-15 %, MIM's +-11.5 % and the resistors' temperature
coefficients. The resonator's coefficient g is 6.2e-4 at tt, and 3.6e-4 to
12.2e-4 in silicon (both from the error budget, ``make budget``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - What the IP expects
   * - iin
     - in
     - Working-electrode current, into the first integrator's virtual ground,
       which sits near vcm. Full scale is vref/(2 RDAC1): 1.60 uA at tt,
       1.39 uA at ss_cold and 1.88 uA at ff_hot in simulation (mod bench,
       ``signoff sim`` on commit 6db8a8e), and 1.588, 1.292 and 2.155 uA in
       silicon with res_xhigh_po's temperature coefficient (model bench,
       ``make sndr-sweep`` on commit 76e54ce).
       The specified +-1 uA stays inside the loop's stable range at every
       corner.
   * - idum
     - in
     - Matched dummy input: connect a cell like the electrode's, or the
       electrode's counterpart, so that both inputs see the same admittance.
   * - clk
     - in
     - 10.24 MHz, 0 to vdd, about 5 fF of load (hand estimate from the
       gates of the comparator's four clocked devices, 3 um by 0.15 um in
       all, with their overlap). The rising edge starts a decision, and q
       crosses mid-supply 0.80 to 1.59 ns after the clock pin's mid-level at
       10 mV over the corners, and 0.89 to 1.82 ns at 1 mV (comparator
       bench on the extracted cells, 0.2 ns clock edges, ``signoff sim`` on
       commit 6db8a8e; smaller inputs were not timed). The low half resets
       the comparator. The mod bench drives it through 200 Ohm with 0.5 ns
       edges.
       Keep its jitter below about 30 ps rms, which leaves the NRZ DAC's
       jitter noise about 80 dB below a full-scale sine in the band (hand
       calculation, not simulated).
   * - vcm
     - in
     - 0.6 V common mode for both CMFB loops, the dummy array and the
       T-network shunts. It draws almost no current; the benches feed it
       through 1 kOhm with 100 pF at the pin. Each millivolt between vcm and
       vref/2 is an input offset of 2.7 nA, or 0.17 % of full scale.
   * - vref
     - in
     - 1.2 V DAC reference. The IP draws 10.4, 9.2 and 12.1 uA from it on
       average at tt, ss_cold and ff_hot over both levels of the mod bench
       (``signoff sim`` on commit 6db8a8e), mostly through
       the res_xhigh_po arm of DAC2 that the high one of dac and dacb
       drives. ngspice leaves out res_xhigh_po's temperature coefficient,
       which in silicon at 85 C lowers those arms by 13 % and so raises the
       current. Full scale follows vref; the system's gain calibration takes
       out its error. The benches feed it through 100 Ohm with 100 pF at the
       pin; its mean moved by 78 uV between the two levels at tt in that
       run.
   * - ib3
     - out
     - Bias current for the counter-electrode driver, which is not part of
       the IP: a cascoded PMOS mirror of the reference current, 9.93, 7.61
       and 14.73 uA at tt, ss_cold and ff_hot into an NMOS diode at 0.65 to
       0.69 V. With no driver, leave it open: the pin rises to vdd and the
       mirror's current stops. At the bias bench's operating point, leaving
       ib3 open moved ib1 by at most 0.15 uV and ib2 by at most 0.42 uV over
       the three corners, all of it from the current that no longer flows
       through the bench's 1 Ohm supply; with an ideal supply they moved by
       at most 13 nV, inside ngspice's convergence tolerance. These figures
       are from scratch copies of the bias bench with an operating point
       added, on commit 6db8a8e, not kept.
   * - dout, doutb
     - out
     - The stream and its complement, held for a whole clock. dout is 1 while
       DAC1 takes current out of iin.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, 0 to 85 C.

The IP has no trim. Offset and gain are untrimmed below; the system calibrates
the gain.

Specification
-------------

Every figure below names its source: the model (the real-number model with
block parameters measured at that corner) or the extracted layouts of the
five cells, joined by the hand-written top level. Unless a row says
otherwise, the figures come from the CI run of ``.ci/run`` on a clean clone
of commit 76e54ce, at tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap
low).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - sndr: peak SNDR in 80 kHz
     - at least 70 dB
     - 73.2 dB
     - 72.3 dB
     - 72.9 dB
     - model, silicon
   * - sndr_typ (stretch)
     - at least 74 dB at tt
     - 73.2 dB, not met
     -
     -
     - model, silicon
   * - model_agreement: density, model against transistors
     - at most 1.5 %
     - 0.67 %
     - 0.25 %
     - 0.61 %
     - model and extracted
   * - dc_1ua (project row): +-1 uA held, density error
     - at most 2 %
     - 0.22 %
     - 0.19 %
     - 0.25 %
     - model, silicon
   * - SNDR at a 1 uA sine, peak x1 and x2 (printed, R22)
     -
     - 72.1 dB, 77 mV, 148 mV
     - 71.7 dB, 63 mV, 104 mV
     - 70.3 dB, 109 mV, 253 mV
     - model, silicon
   * - noise: input noise of the whole modulator, 0.1 Hz to 80 kHz (.noise
       estimate, resistor values as simulated)
     - at most 110 pA
     - 93.2 pA
     - 89.8 pA
     - 104.9 pA
     - extracted
   * - noise_typ (stretch)
     - at most 85 pA at tt
     - 93.2 pA, not met
     -
     -
     - extracted
   * - ota1_ugf
     - at least 40 MHz
     - 58.3 MHz
     - 46.8 MHz
     - 78.2 MHz
     - extracted
   * - loop1_pm
     - at least 55 deg
     - 71.2 deg
     - 71.3 deg
     - 72.7 deg
     - extracted
   * - cmfb1_pm
     - at least 50 deg
     - 81.4 deg
     - 89.1 deg
     - 85.5 deg
     - extracted
   * - loop2_pm
     - at least 55 deg
     - 74.7 deg
     - 73.5 deg
     - 79.1 deg
     - extracted
   * - cmfb2_pm
     - at least 50 deg
     - 88.3 deg
     - 91.4 deg
     - 88.9 deg
     - extracted
   * - startup: Iref after a ramp of the whole modulator from 0 V
     - at least 1 uA
     - 9.93 uA
     - 7.61 uA
     - 14.73 uA
     - extracted
   * - startup_int1 (project row): rudel_int1 supply current after that ramp
     - at least 150 uA
     - 320 uA
     - 246 uA
     - 475 uA
     - extracted
   * - function_tt: density error, whole modulator
     - at most 2 % at tt
     - 0.43 %
     -
     -
     - extracted
   * - density_pos: +0.5 of full scale
     - at most 2 %
     - 0.42 %
     - 0.41 %
     - 0.40 %
     - extracted
   * - density_neg: -0.5 of full scale
     - at most 2 %
     - 0.43 %
     - 0.43 %
     - 0.53 %
     - extracted
   * - density_mismatch: 5 fixed-seed samples at tt
     - at most 2 %
     - 0.33 to 0.53 %
     -
     -
     - extracted
   * - power
     - at most 1.1 mW at tt
     - 0.863 mW
     -
     -
     - extracted
   * - x2_swing (project row): peak of x2 over both levels
     - at most 400 mV
     - 109 mV
     - 79 mV
     - 217 mV
     - extracted
   * - comparator_delay (project row): clock to q at 10 mV
     - at most 2 ns
     - 1.03 ns
     - 1.59 ns
     - 0.80 ns
     - extracted
   * - dac_skew (project row)
     - at most 50 ps
     - 35.5 ps
     - 34.4 ps
     - 29.2 ps
     - extracted
   * - comparator_memory (project row)
     - at most 1 mV
     - below 0.008 mV
     - below 0.008 mV
     - below 0.008 mV
     - extracted
   * - dac2_delay (project row)
     - at most 1 ns
     - 0.43 ns
     - 0.55 ns
     - 0.33 ns
     - extracted

Where the model's figures say silicon, DAC1, the dummy and the resonator
carry res_xhigh_po's temperature coefficient from the kit's combined model
card (x1.069 at 0 C, x0.866 at 85 C against 27 C), which ngspice drops on the
resistor's behavioural body; DAC2's res_xhigh_po arms get the same factor,
while R2 and DAC2's other resistors are res_high_po, whose coefficient
ngspice applies, so their simulated values stand. The white part of the
input noise is scaled as the arrays' 4kT/R. The agree bench instead runs the model at the
resistor values that ngspice simulates, so that both sides see the same
circuit.

The SNDR rows are met with 2.3 dB of margin at the worst corner, ss_cold. The
loop is second order with a 1-bit quantizer at an OSR of 64, whose ideal peak
is 73 to 75 dB over the corners; the model's finite OTA gain, 1 to 2 ns of
excess loop delay and the input noise take 0.3 to 2.1 dB of that. The stretch
goal of 74 dB at typical is not met.

SNDR against amplitude
----------------------

.. image:: sndr_sweep.png

``make sndr-sweep`` runs the model at each corner with the silicon resistor
values and noise, 2^16 clocks after 4096 settling clocks, with tones in bins
61, 173 and 313 (9.5, 27 and 49 kHz), and averages the noise-to-signal ratio
over the tones at each amplitude. The results are in ``sndr_sweep.csv``.

.. list-table:: Long-record sweeps on the model, silicon resistor values (make sndr-sweep and make dr-sweep on commit 76e54ce)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Peak SNDR, three tones
     - 73.2 dB at -2.0 dBFS
     - 72.5 dB at -2.0 dBFS
     - 73.2 dB at -2.5 dBFS
   * - Dynamic range
     - 75.7 dB
     - 74.6 dB
     - 76.5 dB
   * - Full scale in silicon
     - 1.588 uA
     - 1.292 uA
     - 2.155 uA

The sweeps' peaks differ from the model bench's by a few tenths of a dB,
because they average three tones over more amplitudes; both are the same
model and parameters. The dynamic range is largest at ff_hot, where full scale
is largest against the noise. ``make sndr-sweep`` and ``make dr-sweep`` each
ran in its own clean clone of commit 76e54ce, and ``make datasheet-figures``
in one of commit cd7c813, which changed only the noise figure's title.

.. image:: dr_sweep.png

Output spectrum
---------------

.. image:: spectrum_tt.png

One record of the model at tt, -3 dBFS at 9.5 kHz, 2^16 clocks, Hann window
(``make datasheet-figures`` on commit cd7c813; 72.6 dB in this one record). The noise rises at 40 dB a decade above the
resonator's notch and the band edge.

How SNDR is measured
~~~~~~~~~~~~~~~~~~~~

``rudel/sndr.py`` takes a whole +-1 record with a coherent tone on a whole bin
and a periodic Hann window. The signal is the tone's bin and two either side,
less the noise under them; noise and distortion are every bin from bin 2 (clear
of DC's lobe) to the band edge, 80 kHz, with the tone's five bins counted at
the band's mean. A full-scale sine (amplitude 1) is 0 dBFS. The dynamic range
is the amplitude at which a line of slope one through the points at least
10 dB below the peak, and at least 10 dB above 0 dB, crosses 0 dB SNDR. The
tests check the code against a numpy ideal second-order loop with known
answers, catch a swapped polarity and an input scaled by 2, and refuse
truncated and non-binary streams.

DC transfer, offset and gain
----------------------------

.. image:: dc_transfer.png

Held inputs from -1.2 to +1.2 uA on the model at each corner with silicon
resistor values and noise, 8192 clocks each, read with the charge-balance
correction (``make datasheet-figures``, data in ``dc_transfer.csv``).

.. list-table:: Untrimmed gain and offset on the model (make datasheet-figures on commit cd7c813)
   :header-rows: 1

   * - Corner
     - Full scale, silicon
     - Gain against 1/IFS
     - Offset
   * - tt
     - 1.588 uA
     - 0.9992
     - -2.8 nA
   * - ss_cold
     - 1.292 uA
     - 0.9993
     - -2.0 nA
   * - ff_hot
     - 2.155 uA
     - 0.9991
     - -4.4 nA

The gain is the slope of density against input from -1 to +1 uA, and the
residual from that line stays within 0.011 % of full scale up to +-1 uA and
within 0.015 % at +-1.2 uA (a line fitted here to ``dc_transfer.csv``).

The offset comes from OTA1's systematic offset and DAC1's sink and source
currents; it is untrimmed. Mismatch adds to it in silicon: the transistor
mismatch samples read 0.33 to 0.53 % of full scale at +-0.5 of full scale
(density_mismatch, CI run on commit 76e54ce), which includes a 200-clock
window's own error.

Input noise
-----------

.. image:: noise_spectrum.png

The input-referred noise current of the whole modulator, from ngspice's
``.noise`` on the five extracted cells, read at x2, the comparator's input,
with linear stand-ins that add the 4kT/R of the res_xhigh_po arrays, the
resonator and DAC2's res_xhigh_po arms (ngspice's res_xhigh_po is
noiseless; ``make datasheet-figures`` on commit cd7c813). It is an estimate:
ngspice has no periodic noise analysis. The error budget's noise equation
against the noise bench:

.. include:: noise_comparison.rst

The second integrator's noise reaches the input through Cint: a voltage at
x1 stands for an input current 2 pi f Cint times that voltage, so its share
rises with frequency and counts most near 80 kHz. In the budget (the table
above), R2 and the 114 kOhm that DAC2's double T shows at the summing node
give 32 pA at tt, and OTA2 29 pA, with its 26 nV/rtHz and 55 kHz flicker
corner through the noise gain 1 + R2/114 kOhm. The bench reads 8 to 11 % above the budget,
mostly because the dummy array's noise reaches the output 1.3 times over
through the unequal input conductances of iin and idum. In silicon at 85 C
the arrays are 13 % lower in value, so the noise is higher than simulated. By
the budget's ratio (100.0 against 94.5 pA), the bench's 104.9 pA at ff_hot is
about 111 pA in silicon, above the 110 pA of the noise row, which is judged at
the resistor values that ngspice simulates.

Recovery
--------

``make recovery`` runs the whole modulator on transistors, with the extracted
rudel_int1, at the three corners, outside CI (``recovery/rudel_recovery.toml``).
A case counts as recovered from the clock at which x1 and x2 stay within twice
their peaks in normal conversion. The overload case converts +0.5 of full scale
for 100 clocks, +1.2 for 50, +0.5 for 150, -1.2 for 50 and -0.5 for 150. The
stopped clock is held low for 100 periods at +0.5 of full scale, while the
latch holds the last bit. The power-up case ramps vdd, vref and vcm from 0 V
over 2 us with the electrode current of half of full scale already flowing, and
counts from the clock at which vdd reaches 90 %. The project's own limits for
these rows are 50 clocks after an overload or a stop and 100 after power-up.
The figures below are from the circuit of commit e0d1b40; ``make recovery``
was not run on any later circuit.

.. list-table:: Recovery, clocks (make recovery on commit e0d1b40)
   :header-rows: 1

   * - Event
     - tt
     - ss_cold
     - ff_hot
   * - After 50 clocks at +1.2 of full scale
     - 30
     - 36
     - 24
   * - After 50 clocks at -1.2 of full scale
     - 27
     - 33
     - 23
   * - After the clock stops for 100 periods
     - no figure: the run fell into res_xhigh_po's false state
     - 70, over the project's 50
     - 48
   * - After power-up
     - 82
     - 131, over the project's 100
     - 47

In every recovered case the density over the last 100 clocks is within 1.3 %
of the input, which is a 100-clock window's own resolution. After a stopped
clock x1 has run to its rail, and the loop needs 50 to 70 clocks to bring it
back; after power-up the electrode's double layer is still charging through
Rs while the bias settles. Both misses and the tt case of the stopped clock
stay listed in ``signoff/pending``. An earlier ``make recovery`` on commit
b67fe9e's circuit (resonator of 70 MOhm, ratio 1.8) read 59 clocks after a stop
at tt.

The model
---------

``model/rudel_modulator.sv`` is real-number SystemVerilog, built by Verilator
with a small harness (``make model``). It integrates x1, x2 and the
resonator's feedback in 64 exact sub-steps a clock: each OTA is a single-pole
amplifier with its measured DC gain and dominant pole, the first integrator
sees Cint and the input capacitance, the second R2, C2 and DAC2's T-network.
The comparator decides on x2 against its offset, moved by its memory of the
last decision; DAC1 switches after the comparator and driver delay of each
direction with its own sink and source currents and then the array's RC
delay; DAC2 switches after its T-network's delay. Seeded Gaussian noise, white
and flicker, enters at the input.

``rudel/params.py`` measures every parameter at the corner from six block
decks that run the cells through the corner's models (about 40 CPU-seconds):
OTA1 and OTA2 gain, UGF, dominant pole and offset, Cint, the input
capacitance, DAC1, the dummy, R2, C2, DAC2 and the resonator, the comparator's
delay, offset and memory, DAC1's currents and edge delays, DAC2's delay, and
the input noise density. The model and agree benches print every parameter
that they used.

The agree bench runs the mod bench's deck on transistors, shortened to 50
settling and 100 measured clocks at -0.5 and at +0.5 of full scale with the
extracted rudel_int1, and the noiseless model on the same input, clock by
clock, from the transistors' state at the first clock edge. Each side's density over the measured
clocks of each level is the mean of the stream plus the first integrator's charge over the
window, Cint (x1_end - x1_start)/(N T IFS), plus the resonator's mean current
x2/Rres over IFS, which is the loop's exact charge balance; a plain 200-clock
mean moves in 0.5 to 1 % steps. ``tests/test_density.py`` checks the estimator on the
ideal loop with DC inputs, where it returns the input within 1e-7 of full
scale while the plain mean is off by up to 1e-2.

Layout
------

.. image:: layout.png

The five cells in the plot above (``make layout-plot`` on commit 76e54ce)
are each drawn by their own script, ``layout/CELL.tcl``, from the kit's
device generators, and every one is simulated from its extraction.
rudel_int1 (118.5 x 145.3 um) has a common-centroid input pair, interleaved
matched devices, a Cint array with each top plate on its virtual ground, and
one resistor array for DAC1 and the dummy with end dummies. rudel_int2
(126.9 x 142.3 um) has its input pair in common centroid, its 8 um long sinks
crossed in pairs, and its resistors in arrays with end dummies.
