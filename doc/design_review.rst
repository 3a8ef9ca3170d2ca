Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand. A second reading of the plan and the
specification added cases C1 to C3, a reading of the noise bench against the
specification's noise row added C4, and a review of the first cut and of the
plan for the drawn core and the model added R14 to R22. The table keeps each
finding, its severity, the fix, and the test or run that covers it. A finding
whose cover is a part not built yet is listed in ``signoff/pending``. Figures
of R14 come from ``make budget``, those of R15, R18 and R21 from ``signoff
sim`` runs of the bench named while the fix was made.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With RDAC1 = 600 kOhm, full scale equals the required +-1 uA input,
       so +1 uA overloads the loop at the slow corner and in the cold.
     - serious
     - RDAC1 = 375 kOhm (see C3), IFS = 1.6 uA at typical.
     - ``make budget`` full-scale table at res high and 0 C, checked in
       ``tests/test_budget.py``; the model's +-1 uA sweep is pending.
   * - R2
     - Two matched 400 kOhm arrays leave no noise margin.
     - serious
     - The dummy array carries no DC current and is 4 x RDAC1 (1.5 MOhm).
     - ``noise`` bench at every corner (prints the array parts), budget table.
   * - R3
     - The small-signal benches have no DC operating point and linearise a
       railed OTA.
     - serious
     - A bench-only DC path that is open above 0.01 Hz, DAC1's far end at vcm,
       and an operating-point guard.
     - ``noise``, ``ota1``, ``loop1``, ``cmfb1``, ``loop2``, ``cmfb2``: each
       voids its run unless the inputs agree within 1 mV and the output within
       10 mV.
   * - R4
     - The modulator transient starts from a railed, arbitrary state.
     - serious
     - ``.ic`` sets the inputs and integrators to vcm and the latch set.
     - ``mod`` bench.
   * - R5
     - OTA1's noise across the electrode admittance is missing from the
       budget.
     - serious
     - The budget carries en x abs(Y) for thermal and flicker noise, and the
       noise bench keeps the Randles cell.
     - ``noise`` bench and the budget's OTA terms.
   * - R6
     - The second integrator's scaling puts volts on x2 and loads OTA1 with
       3 kOhm.
     - serious
     - R2 = 100 kOhm, C2 = 0.75 pF, which keeps x2 within about 0.25 V at
       ff_hot and 0.13 V at typical (see R11 for the ratio).
     - ``mod`` prints the peak abs(x2) at every corner.
   * - R7
     - The model-agreement row cannot close against the density budget.
     - serious
     - The model takes DAC1's up and down currents, the offset and the corner
       values, and agree runs 50 + 1000 clocks a level.
     - pending: the model and its ``agree`` bench are not built yet.
   * - R8
     - OTA1's UGF target leaves no room at the slow corner.
     - serious
     - OTA1 targets 60 MHz at typical into its loads.
     - ``ota1`` bench at every corner.
   * - R9
     - The excess-delay figure leaves out DAC1's own RC.
     - minor
     - 8 % of a period for the comparator and DAC1 together.
     - pending: the model takes the DAC1 delay from a bench.
   * - R10
     - The input common mode settles slower than the 50 settling clocks.
     - minor
     - Defined start (R4).
     - ``mod`` bench.
   * - R11
     - The SNDR row has about 1 dB of margin in a second-order loop.
     - serious
     - 40 dB of DC gain in each integrator, noise and delay within budget. The
       ratio a2/(a1 c1) follows the absolute RC corner, so its nominal value is
       2.0, which keeps it between 1.5 (ff_hot) and 2.6 (ss_cold).
     - ``tests/test_budget.py`` reproduces the ideal loop's peak SQNR and the
       ratio at each corner; the budget prints the SNDR that the noise leaves
       at each corner. The model row is pending.
   * - R12
     - A voltage source behind the electrode overloads the loop at each level
       change.
     - serious
     - The DC input is the faradaic current across the double layer.
     - ``mod`` bench.
   * - R13
     - ngspice gives res_xhigh_po no thermal noise, so the noise row passes
       falsely.
     - serious
     - Linear stand-ins of the arrays' measured values inject 4kT/R through an
       F source.
     - ``noise`` bench, and ``tests/test_standin.py`` against the budget's
       4kT/R.
   * - C1
     - DAC2 as one 2.6 MOhm resistor delays the fast path by about a third of
       a clock through its own RC.
     - serious
     - DAC2 is a T-network of two 100 kOhm arms and a shunt to vcm of one
       res_high_po_5p73 unit, 108.53 um long (6.22 kOhm at tt in a scratch
       ngspice deck, not kept), all res_high_po as R2, so its ratio to R2
       tracks. Both were res_xhigh_po until its kit model gave OTA2's
       summing nodes a false state (Design failures, False state at OTA2's
       summing nodes). With
       the kit's models a plain resistor delays less than the case
       estimates, but still takes a third to a half of the 7.8 ns
       excess-delay budget.
     - The project row ``dac2_delay`` (at most 1 ns) on the ``dac2`` bench,
       which also prints the delay of a plain resistor of 2.13 MOhm, the
       T-network's value before the loop was re-centred: 3.05 ns at tt and
       4.17 ns at ss_cold, against 0.25 and 0.33 ns for the T-network of
       res_high_po, now 1.82 MOhm at tt (CI run on commit 7ea4a8e; 0.10 and
       0.14 ns with res_xhigh_po on commit 8b22feb). The model takes DAC2's
       delay from the block decks (0.25 ns at tt, the same run).
   * - C2
     - Rise and fall skew of the single-ended DAC1 adds distortion that the
       model leaves out.
     - serious
     - The NAND SR latch, 183 ps of skew at tt, was replaced by a latch that
       sets and resets both outputs at once; pull-ups are pfet_01v8_lvt.
     - The project row ``dac_skew`` (at most 50 ps) on the ``comparator`` bench
       at every corner, 28.7 ps at worst (ss_cold, CI run on commit 1981525),
       and 36.9 ps after the comparator's q pull-ups were widened (ss_cold,
       CI run on commit 939e979).
       The model takes separate DAC1 sink and source currents and edge
       delays from the block decks (0.81 and 0.85 ns at tt, CI run on commit
       7ea4a8e).
   * - C3
     - 1 uA exceeds the stable range at res high and 0 C.
     - serious
     - RDAC1 = 375 kOhm, so 1 uA is 0.77 of full scale there.
     - ``tests/test_budget.py``, and the project row ``dc_1ua`` of the model
       bench (+-1 uA held at each corner's silicon full scale, at most 2 %):
       0.15, 0.15 and 0.14 % (CI run on commit 7ea4a8e).
   * - R14
     - In silicon, res_xhigh_po's temperature coefficient and the RC corners
       move the loop ratio a2/(a1 c1) from 2.0 to 1.30 at ff_hot and 2.74 at
       ss_cold, where the plain loop's ideal peak SQNR falls to about 69 dB.
     - serious
     - A resonator from x2 back to iin and idum (a T-network of res_xhigh_po
       in rudel_int2, outside the drawn rudel_int1) puts an NTF zero in the
       band, and the nominal ratio moves to 1.8. The budget carries the kit
       card's coefficient (x1.069 at 0 C, x0.866 at 85 C). Its exact NRZ ideal
       loop then peaks at 74.7, 72.7 and 72.6 dB at tt, ss_cold and ff_hot in
       silicon, against 72.1, 71.6 and 69.2 dB without the resonator.
     - ``make budget`` and ``tests/test_budget.py``; the noise bench adds the
       resonator's 4kT/R. On the model with every non-ideality the loop first
       peaked at 69.9 dB at ff_hot, so it was re-centred at a ratio of 2.1
       with a 53 MOhm resonator (Design failures): the ideal loop peaks at
       75.0, 72.8 and 73.2 dB in silicon, and the sndr row reads 72.2, 70.8
       and 70.6 dB (CI run on commit 7ea4a8e, with R2 and DAC2 of
       res_high_po; 72.2, 70.5 and 70.7 dB on commit 8b22feb before). A
       loss budget on the model (``python3 -m rudel.loss``, 16 tones, paired
       scatter 0.1 to 0.2 dB) then put the loss from the ideal loop at the
       measured RC to the model at 2.15, 1.52 and 2.84 dB at tt, ss_cold and
       ff_hot: noise 0.58, 0.27 and 0.86 dB, DAC1's rise and fall skew 1.44,
       0.99 and 0.69 dB, OTA2 0.79 dB at ff_hot, the delays at equal edges
       0.4 dB at most, and the ratio's spread a further 3.3 dB at ss_cold,
       where the ratio was 3.15. DAC2 is now a double T with res_xhigh_po arms
       from dac, so the ratio spans 1.40 : 1, and the sndr row moved from
       73.24, 71.69 and 71.07 dB to 73.92, 72.75 and 73.13 dB on the same
       cells (Design failures).
   * - C4
     - Noise read at x1 left out the second integrator's 110 pA at tt.
     - serious
     - OTA2's sinks 8 um long, a 32/1 pair, 0.39 pF output loads.
     - Noise bench at x2: 93.2, 89.8 and 104.9 pA (CI run on commit 76e54ce).
   * - R15
     - The comparator remembers its last decision by more than 1 mV.
     - minor
     - The latch pull-downs are now driven through two inverter stages a side,
       so outp and outn see the same load whatever the held bit. The memory
       was 3.4 mV at tt.
     - The project row ``comparator_memory`` (at most 1 mV) on the
       ``comparator`` bench, which decides +-1 mV after a 0 and after a 1 and
       finds each offset by bisection. The model's comparator takes the
       memory that the block decks measure (below their 16 uV step).
   * - R16
     - vref and vcm reach the IP from ideal sources.
     - minor
     - The mod bench feeds vref through 100 Ohm with 100 pF and vcm through
       1 kOhm with 100 pF, and takes full scale from the vref at the pin. The
       README's ports table states what the IP expects of them.
     - ``mod`` bench at every corner.
   * - R17
     - The agree bench does not fit the CI time.
     - serious
     - agree reads 2 x 150 transistor clocks (50 settling and 100 measured
       a level) with the charge-balance correction, which includes the
       resonator's current.
     - The agree run took 11.6 CPU-minutes alone with 2 x 250 clocks and
       7.1 with 2 x 150 (``signoff sim``); in the CI run on commit e0d1b40,
       with 2 x 250 clocks, the three agree runs took 15 to 16 minutes each
       and pushed CI to 31 min 23 s. In the CI run on commit 909fbe8, with
       2 x 150 clocks, they took 6.4 to 6.6 minutes each, and CI 21 min 51 s;
       on commit 8b22feb 6.9 to 7.4 minutes, and CI 24 min 37 s; on commit
       7ea4a8e 5.3 to 5.8 minutes, and CI 19 min 22 s.
   * - R18
     - The extracted rudel_int1 is simulated finger by finger.
     - serious
     - One extracted mod run at ff_hot with signoff's own netlist, before
       the resonator was added, took 11.0 CPU-minutes. ``make extract`` extracts the cell with Magic, merges
       the parallel fingers (262 fingers into 35 devices) and keeps every
       capacitor, and signoff/rudel.toml gives that netlist as the cell's
       ``extracted``. The same run then took 5.8 CPU-minutes.
     - ``tests/test_fingers.py``, and signoff's own check that the netlist
       matches the schematic and holds Magic's capacitance.
   * - R19
     - The CI time assumed that the long runs start first.
     - serious
     - The locked rows put agree, then mod and its samples, first.
     - CI's measured time, recorded with each landing.
   * - R20
     - Only the model carries the temperature coefficient, so agreement fails
       at ss_cold and ff_hot.
     - serious
     - agree runs the model at the resistor values that the transistors
       simulate and prints which setting it used; the model bench, the
       sweeps and the datasheet use the silicon coefficient.
     - model_agreement: 0.65, 0.45 and 0.03 % at tt, ss_cold and ff_hot
       against 1.5 % (CI run on commit 7ea4a8e, 2 x 150 clocks).
   * - R21
     - No run shows the first integrator's own start-up.
     - serious
     - The startup bench ramps the whole modulator from 0 V with uic.
     - The project row ``startup_int1`` (at least 150 uA) on rudel_int1's own
       supply current, 321 uA at tt, against 15 to 33 uA over the three
       corners with MS1 removed from a copy of the netlist (a scratch run, not
       kept).
   * - R22
     - The +-1 uA checks could not fail.
     - minor
     - The transistor run at ss_cold uses 1.069 uA, 0.77 of its measured full
       scale as 1 uA is in silicon at 0 C.
     - ``mod_1ua`` in ``make crossings``, recorded in Crossings. The model
       bench prints the SNDR and the peaks of x1 and x2 at a 1 uA sine (71.4,
       70.3 and 70.3 dB; x2 147, 122 and 278 mV) and holds +-1 uA held under
       the project row ``dc_1ua`` (CI run on commit 7ea4a8e).
