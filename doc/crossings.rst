Crossings
=========

The three corners of the specification pair fast transistors with low
resistors and capacitors and slow ones with high. ``make crossings`` runs each
block's bench once at the other crossings that the specification's ranges
allow, from its own configuration (``crossings/rudel_crossings.toml``), with the
drawn rudel_int1 simulated from its extraction. It also runs the whole
modulator at -1.069 uA and +1.069 uA at ss_cold, which is 0.77 of the full
scale measured there, the share that 1 uA has in silicon at 0 C. The crossings
are not part of CI.

The figures here predate commit e0d1b40, which re-centred the loop (DAC2's
shunt from 14.58 to 17.56 um and a 3 MOhm resonator shunt in rudel_int2).
``make crossings`` was not run again on that change, so the rows of the
second integrator (loop2_pm, cmfb2_pm, dac2_delay) and the +-1 uA runs stand
for the earlier circuit; the first integrator, comparator and bias are
unchanged. Nor was it run after commit 7ea4a8e, which made R2 and DAC2
res_high_po, or after the startup bench's step went from 1 to 0.5 ns.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

Block benches
-------------

The figures below come from one run of ``make crossings`` on commit aaed8c3,
which missed dac_skew at ff_hot_low with 51.5 ps. The q pull-ups of the
comparator were then widened from 3 to 3.3 um, and the comparator rows come
from ``signoff sim crossings/rudel_crossings.toml comparator`` and ``signoff sim
signoff/rudel.toml comparator`` at all six corners on that change. Each row is
judged against the same limit as in the sign-off.

The noise row reads the whole modulator at x2, the second integrator's noise
included, and comes from ``signoff sim crossings/rudel_crossings.toml noise``
at the three crossings on commit 76e54ce, with rudel_int2 from its schematic
in this configuration.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - noise, input noise of the whole modulator (.noise estimate)
     - at most 110 pA
     - 105.6 pA
     - 91.3 pA
     - 102.7 pA
   * - ota1_ugf
     - at least 40 MHz
     - 74.9 MHz
     - 78.3 MHz
     - 45.7 MHz
   * - loop1_pm
     - at least 55 deg
     - 72.5 deg
     - 71.3 deg
     - 71.5 deg
   * - cmfb1_pm
     - at least 50 deg
     - 89.5 deg
     - 79.2 deg
     - 87.9 deg
   * - loop2_pm
     - at least 55 deg
     - 73.6 deg
     - 68.6 deg
     - 71.4 deg
   * - cmfb2_pm
     - at least 50 deg
     - 137.8 deg
     - 137.8 deg
     - 142.4 deg
   * - startup, Iref
     - at least 1 uA
     - 14.4 uA
     - 12.1 uA
     - 9.2 uA
   * - startup_int1, rudel_int1 supply current
     - at least 150 uA
     - 463 uA
     - 391 uA
     - 299 uA
   * - comparator_delay at 10 mV
     - at most 2 ns
     - 0.66 ns
     - 0.96 ns
     - 0.51 ns
   * - dac_skew
     - at most 50 ps
     - 34.9 ps (51.5 ps before the fix)
     - 36.8 ps
     - 19.0 ps
   * - comparator_memory
     - at most 1 mV
     - below 0.008 mV
     - below 0.008 mV
     - below 0.008 mV
   * - dac2_delay
     - at most 1 ns
     - 0.07 ns
     - 0.07 ns
     - 0.13 ns

The OTA1 unity-gain frequency is lowest where fast transistors meet high
resistors and capacitors (45.7 MHz), because the constant-gm bias loses gm at
res high and the load grows at cap high, and hot transistors have less
mobility.

With the fix, dac_skew reads 27.5 ps at tt, 36.9 ps at ss_cold and 18.8 ps at
ff_hot, so its worst over all six corners is 36.9 ps. The skew moves by 25 to
30 ps for 0.5 um on the q pull-ups, so it should be checked again when the
comparator is drawn.

Whole modulator at +-1 uA
-------------------------

``signoff sim crossings/rudel_crossings.toml mod_1ua --corner ss_cold`` on
commit 0551e34, with the comparator fix and the mod bench's final integration
settings:

.. list-table::
   :header-rows: 1

   * - Figure
     - -1.069 uA
     - +1.069 uA
   * - Input, of the measured full scale (1.392 uA)
     - -0.761
     - +0.761
   * - Stream density
     - -0.760
     - +0.760
   * - Density error (limit 2 %)
     - 0.054 %
     - 0.063 %

The loop does not overload at either level. The peak of x1 is 68 mV and that
of x2 is 108 mV. The earlier run of ``make crossings`` on commit aaed8c3, with
Gear integration, gave 0.078 and 0.067 % with x1 at 75 mV and x2 at 147 mV.
