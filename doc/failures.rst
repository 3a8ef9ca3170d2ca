Design failures
===============

Each failure met while building the design, with its cause and fix. A figure
of a failure comes from the development run that showed it, ``signoff sim`` of
the bench named. Figures of the first cut, before the layout, are from the
schematic, and a figure after a fix there comes from the CI run on commit
1981525, except the first integrator's common-mode offset and folding-node
margin, which come from its design runs and are not printed by any bench.

First integrator
----------------

False operating point in the small-signal benches
  With the bench inductors tying the outputs to the inputs, the first ``op``
  landed with both outputs at 1.25 V and the tail in triode. Every bench now
  gives ``.nodeset`` values at vcm on the inputs and outputs.

Tail mirror 35 % high
  The tail used 11.5 um fingers against an 8 um reference diode. Every mirror
  is now built from identical fingers of the same W/nf and L.

Output common mode 41 to 45 mV off
  The L = 2 reference diodes sat at about 0.75 V of Vds against 0.32 V on the
  sinks and loads they mirror. The references are now cascoded, which leaves
  -16 mV at ss_cold and +15 mV at ff_hot.

Input noise 110 pA at tt
  Flicker noise of the NMOS sinks dominated. The unequal input conductances
  (375 kOhm of DAC1 against the 1.5 MOhm dummy) also turned common-mode noise
  from the PMOS bias into differential noise, a 35 pA term. The sinks went to
  L = 8, the CMFB moved to the PMOS loads with weak-inversion sense pairs, the
  PMOS reference doubled and the input pair widened. The ``noise`` bench now
  reads 78.8 pA at tt.

CMFB phase margin 29 degrees
  The CMFB drove the long-L NMOS sinks, whose gate capacitance put a pole of a
  few MHz on cmg. The CMFB now drives the short L = 1 PMOS loads.

Bias deadlock at power-up
  The NMOS cascode bias came from the PMOS reference and the reference needed
  the cascode bias, so a state at 24 uA with ncas at 0.09 V was stable. MS1
  (drain on the PMOS reference, gate on ib1, source on ncas) conducts only in
  that state and is off by 0.2 V once biased.

Folding node too high at ff_hot
  The ncas diode did not track the sinks' saturation voltage and left 45 mV of
  downward swing. A replica and triode pair now generates ncas, with 35 to
  45 mV above saturation at every corner.

Second integrator and bias
--------------------------

Start-up device out of the model bins
  A pfet_01v8 of L = 40 has no model, and at L = 20 the ss corner stops on a
  BSIM4 parameter check. The weak pull-up is now four devices of L = 15 in
  series.

CMFB2 systematic offset
  The sense pair's drains went to vss while the reference side drained into
  the cmc diode, so the L = 0.5 pairs ran at unequal Vsd and the output common
  mode sat 15 to 27 mV high. A dummy diode (M29) now loads the sense side.

Loop ratio followed the absolute RC
  a2/(a1 c1) goes as RDAC1 Cint R2/RDAC2 over the clock period, so the nominal
  1.5 became 1.13 at ff_hot (0.97 in silicon with the resistors' temperature
  coefficient), where the ideal loop peaks at 68.6 dB (65.3 dB) against the
  70 dB row. The nominal ratio is now 2.0 (DAC2 shunt 5.81 kOhm) and C2 is
  0.75 pF, which puts ff_hot at 1.50 and keeps x2 near 0.25 V there.

Quantizer and DAC drive
-----------------------

Comparator memory
  The output latch's pull-downs were gated straight from outp and outn, and
  their drains sit at opposite rails for each held bit, so the regenerative
  nodes saw a load that followed the last decision. A bisection at tt put the
  offset at +1.71 mV after a 1 and -1.71 mV after a 0, and -1 mV after a 0
  decided 1. Two inverter stages a side now drive the latch, so outp and outn
  see the same load whatever the held bit. The ``comparator`` bench finds the
  memory below its 8 uV search step at tt, ss_cold and ff_hot.

DAC skew at low supply
  With the latch buffered, the q pull-up had to lift q to the DAC driver's low
  switching point through one more stage, and the lvt pull-up's current falls
  with vdd. The ``comparator`` bench read 51.5 ps of skew at ff, 1.62 V and
  85 C (``make crossings``), against 50 ps. The q pull-ups went from 3 to
  3.3 um, which gives 34.9 ps there and 36.9 ps at ss_cold.

NAND SR latch skew
  q fell one NAND stage after qb rose, so dac rose 183 ps later than it fell at
  tt and 250 ps at ss_cold. DAC1 is single-ended and nothing cancels that. The
  latch now sets and resets both outputs at once, with weak keepers, and the
  ``comparator`` bench reads 13 ps at tt and 29 ps at ss_cold.

Regular PMOS in the latch
  A pfet_01v8 pull-up is much weaker at ss, 1.62 V and 0 C than the lvt driver
  it feeds, which gave -86 ps of skew at ss_cold. The pull-ups are now
  pfet_01v8_lvt.

Unequal driver on-resistance
  The first driver had 1534 Ohm down and 938 Ohm up, about 0.37 % of full scale
  of offset with the DAC1 and DAC2 load. It is now 441 and 490 Ohm at tt.

Layout of the first integrator
------------------------------

Figures in this section are from DRC and LVS runs of
``signoff run signoff/rudel_int1.toml`` while the layout script was written.

Transistors off their diffusion
  A generated transistor cell is centred on its outline, so a gate contact on
  one side only shifts the diffusion by 0.155 um (nfet) or 0.18 um (pfet), and
  nfets abutted the p-tap rail. The script corrects each placement by that
  shift.

Via1 on a source or drain strip
  Magic's via1 is 0.26 um wide on 0.23 um strips, which broke via.5a. The
  metal1 is now grown along the strip under every via1.

MIM top plates too close to other metal3
  The first Cint array put unrelated metal3 0.9 um from the top plates,
  against the 1.34 um of capm.11. The column pitch is now 27.9 um and the fbp
  riser runs at the array's right edge.

No via4 on a MIM's top-plate contact
  Magic refuses a via4 over the generated top-plate contact, so the top plates
  reach the channel between the rows on metal4 stubs. The stubs of two units
  in one column first ran in the same place and shorted iin to idum; they are
  now 6 um apart.

Two LVS opens
  The pb riser stopped below the third mirror row's gate line, and a reference
  drain bar ended short of its second strip. Both were extended.

Integrator bench's operating point in the false state
  With the dummy array drawn as four serpentines of 375 kOhm in place of
  sixteen straight units (a quarter of the evaluations of res_xhigh_po, whose
  body is a behavioural source: the mod run at ss_cold went from 2.45 to 2.04
  CPU-minutes), the ``int1`` bench's operating point at ff_hot put u1 to u3
  at -489 to -1470 V. Newton does not converge from the bench's seeds, and
  dynamic gmin stepping took one step into res_xhigh_po's false state. With
  gmin factors of 2 to 20 the four serpentines fell into it in 0 of 36
  operating points, the sixteen units in 1 of 36 and the serpentines turned end
  to end in 3 of 36, so the length of the units does not keep the array out of
  it; the path of the solver does. The bench now repeats its operating point
  once with gminfactor=3 when an array node leaves the rails, which it does
  at ff_hot (``signoff run signoff/rudel_int1.toml``: 59.1, 61.1 and
  54.6 MHz).

Layout of the comparator, the DAC driver and the bias
----------------------------------------------------

Figures in this section are from ``signoff run`` of each cell's configuration
and from ``signoff sim`` of the ``comparator`` bench with the drawn cells, while
the layout scripts were written.

Comparator offset from unequal wiring
  The StrongARM's offset moves 0.1 to 0.16 mV for every 0.001 fF of
  imbalance between outp and outn. In the first floor plan outn ran beside q
  and took 1.5 fF that outp did not (more than 10 mV of offset); the clock
  inverters on either side of the core kicked outp and outn unequally (13 mV
  at ff_hot); the pair's A drains faced the dummies, so da took 0.33 fF more
  from tail than db; and outp's cross wire ran one channel level further from
  the NMOS row than outn's (2.0 mV at tt, 2.9 mV at ff_hot). The halves are
  now exact mirror images with the cross-coupled pair, the reset switches and
  the tail switch on the axis, the clock inverters at the cell's ends, each A
  drain facing a B drain, and outp's wire extended by 0.24 um beyond its via
  pad: the drawn comparator reads -0.04, +0.04 and +0.12 mV at tt, ss_cold
  and ff_hot.

DAC skew from long set and reset tracks
  The set and reset tracks first carried about 7 fF each, which raised the
  drawn dac skew to 43 ps at ss_cold. Each pull-down now sits under the
  opposite pull-up, so the long wires are on q and qb, which the DAC driver's
  gates load anyway: 31.6 ps.

Offset of the comparator in the merged extraction
  With the netlist of ``make extract`` the drawn comparator read -11.2, -0.5
  and -20 mV of offset, and the ``comparator`` bench failed its decisions.
  Magic's ext2spice assigns shared diffusion to one of the fingers, so the
  merged junction areas of the pair's two drains differ (2.44 against
  1.57 um2), and rounding every capacitor to 0.01 fF alone moves the offset
  by about 0.5 mV. The comparator and the DAC driver are simulated from
  signoff's own extraction, finger by finger, which reads the offsets above.

Generator contacts on short multi-finger gates
  For nf above 1 and L below 0.26 um the kit's generator alternates the gate
  contacts between top and bottom, which the script's gate bars do not
  expect. The second buffer stages are single fingers of 4 and 2 um.

Bias resistors split into array units moved Iref
  R1 and R2 first became units of 5.3 um, sized from the sheet resistance,
  and Iref fell 5 % at every corner: the combined model adds a head
  resistance of about 409 Ohm a unit, so three units add two heads. Units of
  5.09 um restore R1 within 0.05 % at every corner (R2 reads 1.5 % high,
  29.2 against 28.8 kOhm).

Bias resistor end off the guard ring
  The generator's guard ring has metal1 on its sides only, so R1's far end,
  drawn to the ring's top, was open in LVS. It now reaches the ring's side.

Layout of the second integrator
-------------------------------

Figures in this section are from ``signoff run signoff/rudel_int2.toml`` and
``signoff sim`` runs of the benches named while the layout script was written.

Even-finger serpentines placed high
  The generator centres a cell on its outline, and a serpentine with both ends
  at the bottom has a lopsided outline, so those units sat 1.34 um above their
  pads. They are now placed 1.34 um lower.

Off-grid vias on the resistor pads
  The kit's resistor pads are centred half a grid step off (l/2 + 0.9975 um),
  and vias placed there made Magic's GDS output report problems with the cut
  generation. Every via position is now snapped to the grid.

Capacitor plate labels not seen by LVS
  The labels of the C2 bottom plates sat on shapes inside the generated cell,
  and LVS needs a shape drawn in the top cell. A small metal3 patch on each
  plate now carries its label.

Planted DAC2 fault crashed instead of failing
  With R3 and R4 in res_high_po, the model's noise parameter deck diverged to
  NaN at ss_cold on the patched copy: source stepping lost OTA2's bias, and a
  crash is not a catch. The deck now seeds OTA2's bias and folding nodes,
  which leaves the unpatched figures unchanged.

OTA2's crossing halved when drawn
  The int2 bench's crossing fell from about 340 to 178, 185 and 156 MHz at
  tt, ss_cold and ff_hot with the extraction, and loop2_pm moved from 66.7,
  67.4 and 68.3 to 68.5, 68.2 and 71.0 degrees. About 33 fF of Magic's MIM
  fringe from each summing node to its C2 plate and 18 fF more on the outputs
  account for it. DAC2's delay rose from 0.24 to 0.44 ns at tt (0.56 ns at
  ss_cold) with 19 fF on each of the tpm and tnm routes, inside its 1 ns.

Benches
-------

Start-up transient in a false state
  With a 5 ns maximum step, the start-up transient of the whole modulator at
  tt reached res_xhigh_po's false state, with rudel_int1 feeding 2 mA back into
  the supply. The ``startup`` bench then stepped 1 ns at most and refused a
  run in which a supply absorbs power (0.5 ns now, with a repeat; see below).

Small-signal measurements that read the wrong thing
  The first UGF method divided output by input with the loop closed and read
  349 MHz, because near the UGF Cint passes the input straight through. ``ota1``
  now takes the loop gain over the feedback factor. Its DC gain read 47.7 dB at
  100 Hz, where the second integrator's summing nodes float, and is now read at
  50 kHz.

ngspice's integrated input noise reads about 4 % high
  Each step's lower end is scaled by the gain at its upper end. The ``noise``
  bench integrates the input spectrum itself.

Full scale from steady clocks
  The first ``mod`` post script took full scale from DAC1's current in clocks
  that repeat the previous bit. At -0.5 of full scale only three clocks repeat
  a +1, and V(iin) dips to 0.588 V in them, so full scale read 1.505 uA and the
  error 3.6 %. Full scale is now the DAC1 current with vref/2 across it, from
  RDAC1 measured at the operating point of the same run (1.601 uA at tt), and
  the deviation of V(iin) from vcm counts as density error.

Record one clock short
  The level step fell in the middle of a clock and the record ended half a
  clock early, so the density code refused it. The step now falls on a clock
  edge and the record covers 500 whole clocks.

Coarse time step flipped comparator decisions
  ``mod`` ran its transient with no maximum step, and at ff_hot ngspice stepped
  0.2 to 0.4 ns across the comparator's 0.2 ns decision. It settled the latch
  the wrong way for inputs up to 0.2 V (23 of 500 decisions), which looked like
  a loop at its stability edge, with x2 at 0.91 V and runs of 13 equal bits.
  The transient now takes 0.2 ns steps at most.

Mod run over its CPU budget
  With the 0.2 ns cap the transient took 253,000 points for 500 clocks, and
  one ``mod`` run cost 9.8, 9.5 and 9.6 CPU-minutes at tt, ss_cold and
  ff_hot (``signoff sim ... mod --corner C --samples 0`` on commit db5b64e).
  Four step schemes were tried on copies of those decks, run by ngspice
  directly without the compatibility mode that ``signoff`` sets, and each
  run's decisions were checked against the sign of x2 at its clock edge. A 5 ns cap with breakpoints from 0.9 to 2.1 ns after each rising
  edge took 2.0 CPU-minutes but still flipped 27 of 500 decisions at ff_hot,
  for inputs up to 0.18 V, with x2 at 739 mV: the StrongARM regenerates 0.3 to
  0.5 ns into the clock's rise, inside one 0.23 ns step. Breakpoints every
  0.1 ns from 0.1 to 0.9 ns flipped none (2.3 to 2.4 CPU-minutes). Breakpoints
  from 0.1 to 0.4 ns alone let the late regeneration of small inputs at
  ss_cold take coarse steps (20 decisions against the sign of x2, up to
  5 mV). The bench now places breakpoints every 0.1 ns from 0.1 to 0.5 ns and
  every 0.2 ns up to 1.1 ns after each rising edge, and caps the step at 5 ns
  elsewhere: 43,000 points, 2.3, 2.3 and 2.2 CPU-minutes at tt, ss_cold and
  ff_hot. Every figure of the three nominal runs equals the 0.2 ns runs'
  within the spread of the five mismatch samples (density errors 0.34/0.51,
  0.41/0.49 and 0.44/0.41 % against 0.35/0.55, 0.41/0.49 and 0.47/0.44 %,
  x2's peak 120, 99 and 218 mV against 142, 99 and 222 mV, power equal to
  four digits), and none of the fifteen mismatch samples, five at each
  corner, left the physical range (``signoff sim`` on the bench change).

Comparator bench's first decision from a low tail
  The comparator bench started its first decision with tail at its operating
  point (0.45 V, against 0.79 V in steady state at ss_cold). With the drawn
  cell's 16 fF on tail that decision ran about 40 ps late and the skew read
  66.7 ps. The bench's .ic now sets tail to vdd, as a clock period leaves it,
  and the schematic's skew at ss_cold reads 16.2 ps in place of 29.8 ps.

False state in the start-up bench with the drawn bias
  With rudel_bias extracted, the ``startup`` run at ff_hot stepped 0.26 ns
  across a comparator decision at 10.89 us, near the end of the supply ramp,
  and Newton's iterates put DAC1's first node at -271 V and dac at 2.7 V: the
  body of the array's first unit, past its 211 V, stayed in res_xhigh_po's
  false state, with d1 ending at -889 V. The supplies still delivered power
  and x1 stayed below vdd, so none of the bench's guards tripped and both rows
  read met (525.9 uA of int1 current against 476). The ``startup`` and ``mod``
  benches now place breakpoints through each decision from one include, and
  check that iin, idum, dac, dacb, x1 and x2 stay within the rails, as well as
  the supply power; a run that leaves them is repeated once with a 4 ns cap
  and fails if it leaves them again. The same deck then reads 474.7 uA.

Latch at its symmetric point in the DC measurement
  The operating point that measures RDAC1 left the output latch at its
  symmetric point (dout and doutb both near 0.78 V at ff_hot), so DAC1 had too
  little across it to measure. Bench-only 1 Ohm paths now hold the latch set,
  iin at vcm and the integrators at vcm during that step, and open before
  conversion.

False state of res_xhigh_po
  The model's body resistance falls with the voltage across it and turns
  negative above 114 to 2153 V across a unit, by its size. A Newton iterate
  that visits such a voltage lands in a self-sustaining false state: one
  mismatch sample at tt put OTA2's summing node at 8.4 kV, drew power back
  into the supplies and read a 59 % density error. After the int2 change,
  ``cmfb1`` at ss_cold reached a false operating point with 3.6 V between
  iin and idum, which its guard caught. The ``mod`` post script now refuses
  a run in which the supplies absorb power, its operating point pins every
  integrator node, and every bench that holds the arrays seeds their nodes
  near vcm.

Mod run at ss_cold stalled with the trapezoidal rule
  With the resonator in place, a 500-clock ``mod`` run at ss_cold had not
  finished after 30 minutes. Its step collapsed to about 8 ps at a clock edge
  where x2 was -13 mV, a close decision. Gear integration finished the run in
  9.4 CPU-minutes, but its damping raised the peak of x2 at ff_hot from 255 mV
  to 656 mV and the density error at +0.5 of full scale to 1.06 %, and xmu 0.4
  gave 750 mV. The mod benches now damp the trapezoidal rule only slightly
  (xmu 0.49), which finishes ss_cold in 10.8 CPU-minutes with x2 at 87 mV and
  keeps x2 at 245 mV at ff_hot.

False state in a mismatch sample
  With vref and vcm fed through their buffer impedances, mismatch sample 2 at
  tt jumped in one 66 ps step during a decision: the DAC2 T-network node tp2
  of rudel_int2 reached -106 V and vgp -1143 V, the 5.73 um shunt unit being
  past the voltage at which res_xhigh_po's body turns negative. In a later run
  with Gear integration, sample 4 pulled vcm to -1.5 V. Which run falls into
  the state changes with any small change of the netlist or the time grid. The
  ``mod`` bench now checks that vcm stays within 0.1 V of its buffer and, if it
  does not, repeats the run once with a 0.19 ns step. In the CI run on commit
  939e979, sample 1 fell into the state (x2 reached 6.3 V) and its repeat
  stopped on a time step too small. The same netlist on commit c9b5b6a met the
  row in the project's CI, and sample 1 rerun later with ``signoff sim`` read
  0.40 %. The seeds are fixed and ngspice runs on one thread; the cause of
  the difference between runs was found later in the extraction's order
  (Extraction order changed the transient, below). The lasting remedy, a model or material without the
  negative region at OTA2's summing nodes, is not built; the ``mod`` bench's
  repeat and its guards are what stand against the state.

``>`` in ngspice control expressions
  ``let bit = a > b`` redirects output to a file. The benches use ``gt`` and
  ``lt``.

Model and loop margin
---------------------

Peak SNDR below 70 dB at ff_hot on the model
  With the loop as first centred (a2/(a1 c1) = 1.8, resonator T-network of
  70 MOhm), the model bench peaked at 71.5, 70.5 and 69.9 dB at tt, ss_cold and
  ff_hot (``signoff sim signoff/rudel.toml model`` on commit b67fe9e's
  circuit). At ff_hot the silicon ratio is 1.17, x2 grows to 1.1 V at
  -1.5 dBFS, and the peak falls back to -6.7 dBFS. Scaling the parameters on
  the model showed that raising the ratio helps ff_hot and costs ss_cold,
  where 2 ns of excess loop delay already takes about 1.3 dB, and that a
  larger resonator coefficient helps ss_cold and costs ff_hot. A ratio of 2.1
  with a 4 MOhm shunt (45 MOhm) read 72.2, 70.9 and 70.2 dB but left the
  budget's ideal loop only 71.6 dB at ff_hot, under its 2 dB margin. A ratio of
  2.1 with a 3 MOhm shunt (53 MOhm) reads 72.2, 70.5 and 70.7 dB, with the
  ideal loop at 75.0, 73.0 and 73.2 dB. DAC2's shunt is now 17.56 um and the
  resonator's shunt a unit in series with two in parallel.

Excess loop delay blamed for the margin
  Setting every delay of the model to zero raised the peak by 1.1 to 1.6 dB,
  so the excess loop delay looked like the largest loss. Taken apart one
  effect at a time (16 tones from bin 41 to 421, 15 levels, 2^16 clocks, the
  block parameters of the CI run on commit 7ea4a8e), the delays with equal
  rising and falling edges cost 0.01, 0.27 and 0.39 dB at tt, ss_cold and
  ff_hot. The gain came from DAC1's 42 to 47 ps of rise and fall skew, whose
  charge follows the bit transitions and enters unshaped at the input, where
  nothing in rudel_int2 can cancel it.

Re-centring the loop alone
  Scaling the ratio a2/(a1 c1) by 0.9 and the resonator coefficient by 1.3
  raised ss_cold by 0.6 dB on the model bench and cost ff_hot 0.5 dB (72.63,
  71.32 and 70.12 dB against 72.15, 70.76 and 70.59 dB, on the block
  parameters of the CI run). While the ratio followed RDAC1 Cint over 2.2 : 1,
  no centring gained 1 dB at the worst corner.

Single res_xhigh_po arm in DAC2
  Making only DAC2's dac-side arm res_xhigh_po, so that DAC2 follows RDAC1's
  sheet and temperature coefficient, cut the silicon ratio's spread to
  1.63 : 1 and gained 0.7 dB at the worst corner (72.55, 71.30 and 72.30 dB on
  the same parameters). DAC2 is now a double T: a res_xhigh_po arm from dac
  with a res_high_po shunt after it, then the former T, which spreads the
  ratio over 1.40 : 1 (2.01, 2.39 and 1.72 at tt, ss_cold and ff_hot in
  silicon). The model bench reads 73.92, 72.75 and 73.13 dB with the other
  cells as committed on commit e486786, against 73.24, 71.69 and 71.07 dB with
  the former rudel_int2 on the same cells.

Verilator unrolled the model's sub-steps
  Unrolling the 64 sub-steps and the matrix exponential wrote 5 MB of C++
  and took 69 s to build. ``--unroll-count 4`` builds in 11 s, runs about
  25 % faster and gives the same output.

Blocking state updates in the clocked block
  Verilator flagged blocking assignments inside ``always @(posedge clk)``
  (BLKSEQ). The work moved into the tasks ``initialise`` and ``convert``.

SQNR compared one record at a time
  The model's SQNR missed the budget's by up to 0.9 dB at one tone, because
  the loop is chaotic: the budget's own SQNR moves by up to 1.1 dB when the
  input is scaled by 1 +- 1e-7. The tests compare whole sweeps averaged over
  the tones.

Too-ideal OTAs in the model's tests
  At a gain of 1e10 and a UGF of 1e15 Hz the matrix exponential lost digits
  and the model drifted from the budget after about 100 clocks. The ideal
  tests use 1e8 and 1e13 Hz.

OTA2's crossing frequency is not its single-pole product
  OTA2's gain falls from 52.5 dB with a pole at 60 to 100 kHz, levels off at
  16 to 18 dB from 3 to 30 MHz, where C2 feeds the summing node through, and
  crosses 0 dB only at 276 to 361 MHz. A single-pole model with that UGF would
  put OTA2's pole ten times too high, so the model takes each OTA's
  gain-bandwidth as its DC gain times its measured dominant pole.

DAC1's current lags its dac node
  The current of the DAC1 array reaches iin 0.4 to 0.8 ns after the dac
  edge, through the array's own RC. The model has a separate DAC1 array delay,
  added after the dac edge, while DAC2's delay is counted from the dac edge.

Block parameters slow with whole cells as loads
  With the whole rudel_int1 and rudel_int2 loading dac, the comparator's
  parameter deck took 47 CPU-seconds, because of their behavioural
  res_xhigh_po bodies. The deck now builds DAC1 and both DAC2 T-networks from
  the cells' own units, read from the netlist, and takes 11 CPU-seconds.

OTA2's gain read low at 50 kHz
  Read at 50 kHz, as OTA1's is, OTA2's gain was 347 against 423, because
  OTA2's own pole is at 60 to 100 kHz. It is read at 1 kHz.

Noise fit 3 % low
  A white level from 20 to 80 kHz plus a flicker term from the low decades
  integrated to 78.4 pA against 80.9 pA from ``.noise`` at tt, because of a
  hump from 1 to 10 kHz. The white part now carries the rest of the band's
  power.

A planted fault that the sanity ranges caught first
  The DAC2 shunt fault halves DAC2's transresistance to 0.99 MOhm at tt, and
  the parameter reader's sanity range for it (1.2 to 3.2 MOhm) stopped the
  model bench with an error before the model ran. The range is now a factor of
  3 about the design (0.6 to 5.4 MOhm), which still catches a wrong unit, and
  the fault reaches the model: 69.8 dB at tt and 67.7 dB at ss_cold.

Recovery after power-up read 323 clocks
  The first recovery post script counted x1 and x2 as recovered within 1.25
  times their peaks over a 100-clock window, and normal conversion reaches
  1.7 times that now and then, so it counted to a normal excursion 300 clocks
  later. It now takes twice the peaks over the longest clean window.

Resonator current left out of the charge balance
  The balanced density leaves out the mean current x2/Rres that the
  resonator takes from iin. With the larger resonator coefficient this left
  1.1e-3 of full scale on the ideal loop. The estimate now adds x2's
  trapezoidal mean over Rres, which brings it within 1e-7.

  The same omission stayed in two copies of the correction that did not use
  the shared estimate: the model bench's held +-1 uA check and the DC
  transfer of the datasheet. On the ideal loop it reads 1.2e-3 of full scale
  at -0.8 and 5e-4 at +0.5, which showed as a gain 0.998 of 1/IFS in the DC
  transfer made on commit e0d1b40. Both now call one function that uses the
  shared estimate, and a test holds it to 1e-6 on the ideal loop with its
  resonator.

CI over 30 minutes with the agree bench
  With the agree bench running the whole 2 x 250 clocks of the mod bench,
  the CI run on commit e0d1b40 took 31 min 23 s: the three agree runs and the
  five mismatch samples filled the first wave of eight for 15 minutes, and the
  three nominal mod runs followed in a second wave of 13 minutes. agree now
  runs 50 settling and 100 measured clocks a level (7.1 CPU-minutes at tt
  alone), which its charge-balance correction resolves. The CI run on commit
  909fbe8 took 21 min 51 s, with the three agree runs at 6.4 to 6.6 minutes,
  and the one on commit 8b22feb 24 min 37 s, with them at 6.9 to 7.4.

The false state, more often
  In the CI run on commit e0d1b40 two of the five mismatch samples left the
  physical range and met the row on their repeat, and the recovery run after a
  stopped clock at tt pulled vcm 9.4 V from its buffer. In the CI runs on
  commits 909fbe8 and 8b22feb sample 2 did, and its repeat made it the
  longest run of CI, at 19.5 and 21.7 minutes. The state stays a hazard of the kit model;
  ``signoff/pending`` lists it.

Start-up false state in the project's CI
  The project's CI on commit cf31c8f stopped with an error on the
  ``startup`` bench at ss_cold: the run ended with a supply absorbing power,
  res_xhigh_po's false state, so ``startup`` and ``startup_int1`` had no
  figure there and the planted bias fault could not be judged. The same
  sources passed at ss_cold in the local CI run on commit 8b22feb, and again
  in seven local runs with 0.7 to 2 ns steps (without the ngspice settings
  that ``signoff sim`` writes) and seven with them and 9.9 to 10.2 us ramps,
  so the state could not be reproduced here; the extraction's order, which
  changed between runs until commit 097d64a (below), is the likely reason
  that the project's CI took another path. The bench now steps 0.5 ns at
  most (1 min 50 s at ss_cold) and, like the ``mod`` bench, repeats a run
  that ends with a supply absorbing power once on a 0.3 ns step. The repeat
  was run here by forcing its condition in a copy of the deck: it took
  4 min 30 s in all and read the same Iref, 7.63 uA.

Extraction order changed the transient
  The local CI run on commit 8e6fed3, with the same netlists as on commit
  8b22feb, put mismatch sample 2 into the false state on its repeat as well
  (the supplies absorbed 12.2 mW at clock 439), so density_mismatch had no
  figure; on commit 8b22feb the same sample met the row on its repeat. The
  merged extraction of rudel_int1 differed between the two runs: Magic writes
  its coupling capacitors in an order and with terminals in an orientation
  that change from one extraction of the same layout to the next, and the
  last of the seven digits of some values changes too. ngspice builds its
  matrix in netlist order, so each extraction rounded differently and the
  chaotic loop took another path. rudel.fingers now writes the capacitors
  with their nets in name order, rounded to 0.01 fF and sorted; six
  extractions, the one of that CI run among them, gave the same merged
  netlist byte for byte.

False state at OTA2's summing nodes
  With the merged extraction fixed, mismatch sample 2 at tt fell into the
  false state on its run and on its repeat (``signoff sim`` of the mod bench
  on commit 097d64a: the supplies absorbed 12.3 mW at clock 182). The same
  deck with rudel_int2's inner nodes saved showed where: 0.7 ns after the
  clock edge at 30.32 us, in one 77 ps step, r2p, the node between R2's two
  units, went to 265 V and the DAC2 T-network's tp2 to 105 V, past the 121 V
  across which the body of a 15.85 um res_xhigh_po_0p69 unit turns negative.
  Both units at r2p then fed current into it, and it ran away to 6.8e7 V. R2
  and DAC2 are now res_high_po, whose kit model is linear: 49.27 um units of
  the 0.35 um resistor for the 50 kOhm units, and a 108.53 um unit of the
  5.73 um one for the shunt, sized to the values that ngspice gives the old
  units at tt and 27 C (49.98 and 6.22 kOhm, read in a scratch deck that
  was not kept). ngspice applies res_high_po's
  temperature coefficient (+0.514e-3 /K), so the model's silicon factor no
  longer touches R2 and DAC2, and the budget scales them by their own sheet
  and coefficient. After the change, on the schematic at tt: the five
  mismatch samples met density_mismatch at 0.40 to 0.45 % with no repeat,
  dac2_delay rose from 0.10 to 0.25 ns with the longer units' capacitance,
  loop2_pm read 69.9 deg and noise 80.8 pA; the model bench read sndr
  70.8 dB at ss_cold and 70.6 dB at ff_hot (``signoff sim``, one corner a
  run). rudel_int1's drawn arrays and the resonator stay res_xhigh_po.

Second integrator's noise left out of the noise row
  The noise bench read the input-referred noise at x1, where rudel_int2 is
  only a load, so none of its noise reached the figure, and the budget gave
  the later stages 5 pA. Read at x2, the comparator's input, with stand-ins
  for DAC2's res_xhigh_po arms, the same extracted cells gave 136.4, 139.4
  and 143.2 pA at tt, ss_cold and ff_hot against 110 pA (``signoff sim`` on
  commit fc55c93). A device-by-device breakdown of that ``.noise`` run
  (scratch decks, not kept) put 110 pA at tt on rudel_int2: 51 and 42 pA from
  each of the folding nodes' NMOS sinks (12/1 on vbn, 8/1 on cmg), nearly all
  flicker, because they ran near weak inversion with more gm than the input
  pair; 19 pA from each side of the 16/0.5 pair; and about 36 pA from R2 and
  DAC2. In the CIFB loop a voltage at x1 stands for an input current of
  2 pi f Cint times it, so this noise counts most near 80 kHz.
  Sinks and mirrors of 4 um in place of 1 um, in scratch copies of the
  extraction, gave 99.9 pA at tt. At 8 um, with the 32/1 pair on a 48 uA
  tail, the noise was 92.2, 88.5 and 104.1 pA, but loop2_pm fell to 41 deg: the
  long sinks near the edge of saturation loaded the folding nodes, and the
  crossover of 173 MHz met their poles. The kept circuit adds 0.39 pF MIM
  loads on op and on, which bring the crossover to 31 to 47 MHz, and R1 of
  22.5 kOhm so the folding nodes clear the sinks' Vdsat at ss_cold. R2 and
  DAC2 stay: R2 below 100 kOhm takes OTA1 under 40 dB (40.2 dB at ss_cold
  with 80 kOhm), and a 150 kOhm output arm in DAC2 took dac2_delay to
  0.87 ns at ss_cold for 1.7 pA less at ff_hot. The CI run on commit 76e54ce
  reads 93.2, 89.8 and 104.9 pA, loop2_pm 74.7, 73.5 and 79.1 deg, and sndr
  73.2, 72.3 and 72.9 dB on the model. The int1 benches' source stepping lost OTA2's bias to NaN at
  ss_cold with the long sinks, and now takes 20 fixed steps.
