HEMP design review
==================

The plan was reviewed before design work by reviewers who had not written it. They had the
requirements and the plan only, worked concrete cases through it by hand, and reported the faults
that they could show. A second reading of the plan added R10 and R11. The table keeps each fault,
the fix taken into the design and the run that covers it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The loop holds VPMP near 1.15 to 1.2 V, so a PMOS switch gate driven from the opposite
       flying node swings only about 1.1 V, which is below the thick-oxide PMOS threshold at
       slow_cold (1.16 V). Rout grows to several kOhm and the load step and margin are lost.
     - serious
     - Every PMOS switch gate is boosted from a VDD-rail clock through a 1 pF MIM capacitor and
       restored to its stage output by a cross-coupled clamp pair, so it swings about 0.93 VDD.
     - ``make sizing`` (Rout at 10, 20 and 110 uA at every corner), the loadstep and stab
       benches at every corner.
   * - R2
     - Wake-up is slew-limited. With the pass gate starting at VDD, the OTA tail must move about
       24 pC through the Miller capacitor, which takes 1.3 to 2.6 us alone.
     - serious
     - The pass gate is preset to a replica of its turn-on voltage on EN, and the OTA tail is
       boosted while PGOOD is low.
     - wake_time and function rows at every corner, with the sequencer co-simulated.
   * - R3
     - The load-step estimate left out the regulator. The step draws three times its current
       from VPMP, and Z_VPMP appears 8.6 times at VOUT, so the undershoot reaches 118 to 185 mV.
     - serious
     - Budget with Reff = Rout + 8.6 Z_VPMP, Rout at most 1.1 kOhm, Z_VPMP at most 80 Ohm to
       1 MHz, crossover 400 to 600 kHz.
     - undershoot, load_settling and load_ringing rows at every corner, stab at 0 and 100 uA.
   * - R4
     - Dead time on the flying clocks leaves both flying nodes low while both PMOS switches still
       conduct, so VOUT discharges back into the capacitors and efficiency falls to 16 to 22%.
     - serious
     - The flying clocks are complementary and cross near mid-swing with no dead time. Only the
       boosted PMOS gate clocks are non-overlapped.
     - efficiency row at every corner.
   * - R5
     - Switches sized for slow_cold without boost (Wp 300 to 400 um) cost 240 to 310 uA of gate
       charge at fast_hot, and efficiency falls below 21%.
     - serious
     - With boosted gates the switches are 50 um. The sizing script trades switch width against
       flying capacitance for fast_hot efficiency and slow_cold Rout together.
     - efficiency and supply_power rows, ``make sizing``.
   * - R6
     - The CPU budget did not scale with simulated time. At the plan's own rate CI would need
       about 280 CPU minutes.
     - serious
     - Benches are budgeted per simulated microsecond, and the rate was measured on the wake deck
       first. Both vout loads share one run and the three stab tones share one period.
     - CI wall time, recorded in the README.
   * - R7
     - The stage-1 isolated p-well sits at VPMP while its deep n-well followed MID, so that
       junction is forward-biased through the ramp and again at disable.
     - serious
     - Every deep n-well is tied to its own p-well at the stage input, and the deep n-well
       junction to substrate and its well resistance are part of the parasitic set.
     - parasitic bench at 85 C; function row (disable and discharge).
   * - R8
     - The wake bench took the final value from the end of the run, after the discharge, so the
       2% band sat at 0 V.
     - serious
     - The final value is the mean over the 0.5 us before EN falls, and EN stays high for at
       least 3.5 us.
     - ``tests/test_measure.py`` (an RC step followed by a disable).
   * - R9
     - The feedback node was internal, so the stability bench could not inject into the loop,
       and the stability row named no load.
     - minor
     - The macro brings out FBD and FBI, and every other deck joins them by net name. The stab
       bench runs at 0 and 100 uA.
     - stability row.
   * - R10
     - A stage gain of 0.93 makes each flying capacitor draw (1 - a) VPMP of extra charge every
       cycle, about 400 uA in all, so the 140 uA plate line and 20% efficiency are lost.
     - serious
     - Stage gain is a sizing target of at least 0.96. The transistor unit cell gives 0.981 to
       0.986 over corners (``make sizing``).
     - ``make sizing``, efficiency row.
   * - R11
     - The OTA senses VOUT only, so above its pole VPMP is held by the pass device alone and
       Z_VPMP is at least 1/gm, 110 to 160 Ohm over the load step. The undershoot then reaches
       119 to 140 mV.
     - serious
     - Open for Z_VPMP, which is still 140 to 200 Ohm at 1 MHz in the schematic testbench
       ``benches/blocks/ldo_stab.sp``.
       No fast local loop is built yet. The macro's load step is measured directly instead.
     - undershoot row at every corner.
