HEMP design review
==================

The plan was reviewed before design work by reviewers who had not written it. They had the
requirements and the plan only, worked concrete cases through it by hand, and reported the faults
that they could show. A second reading of the plan added R10 and R11. The landed first circuit
was then read block by block and its benches were run on a clean clone, which gave R12 to R18.
The changed regulator (a five-transistor OTA and a fast inner loop) was written up in the
regulator section of the documents and reviewed before sizing by a reviewer who had not written
it, working cases by hand and with device sweeps of the PDK, which gave R19 to R26. The model,
sequencer and flow benches gave R27 and R28. The plan's charge-recycling section was read by one
reviewer, which gave R29 to R32, and the landed macro gave R33 to R37. The supply-enabled
equaliser that replaced it in the plan was read by one reviewer, which gave R38 to R41, and the
wake waveforms of a CI run gave R42. The steady bench with the sequencer's gates gave R43, and
the datasheet's statements of the sequencer's reset and of READY gave R44. The table keeps each
fault, the fix taken into the design and the run that covers it. No requirement was eased.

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
     - The pass gate was first preset to a replica of its turn-on voltage on EN, with the OTA
       tail boosted while PGOOD is low. The rebuilt regulator does the same job with a start-up
       amplifier on the OTA's output while PGOOD is low and a slew boost that turns the pass
       device fully on whenever VPMP lags its control voltage.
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
     - A fast inner loop holds VPMP (R12). Z_VPMP is now 43 to 76 Ohm up to 1 MHz in
       ``benches/blocks/ldo_stab.sp``.
     - undershoot row at every corner; ``make block BENCH=ldo_stab``.
   * - R12
     - The 10 to 100 uA load step dips 130, 160 and 130 mV (tt, slow_cold, fast_hot) against
       120 mV, because Z_VPMP is 140 to 200 Ohm at 1 MHz against 80 Ohm.
     - serious
     - A fast inner loop (a folded flipped voltage follower whose pass device mirrors the fold
       current 80 times) holds VPMP. Z_VPMP is 43 to 76 Ohm up to 1 MHz, and the step dips
       85, 110 and 78 mV (tt, slow_cold, fast_hot) with the extracted pair.
     - undershoot row at every corner; ``make block BENCH=ldo_stab`` (Z_VPMP against
       frequency); ``make block BENCH=ldo_inner`` (inner loop); stab at 0 and 100 uA.
   * - R13
     - The regulator's amplifier was a nine-transistor current-mirror OTA, where the
       specification names a five-transistor OTA, because a standard-threshold diode load left
       the pair no drain voltage at slow_cold.
     - serious
     - The main amplifier is a five-transistor OTA with a low-threshold PMOS mirror. It drives
       only the inner loop's reference through a level shift, so its output never has to reach
       the pass gate's level.
     - the regulator's netlist; wake, stab and shutdown rows.
   * - R14
     - The cross-coupled gate clamps sit in the pumped n-wells with no vertical PNPs, though
       their drains rise above the well on boost edges.
     - serious
     - Every clamp carries its own ``well_par`` with its 2.4 um2 emitter areas, and the boosted
       gate nodes are ports of the cell so that the PNPs sit outside the drawn core.
     - parasitic benches for both n-well ties.
   * - R15
     - The block testbenches loaded the PDK from a fixed install path, so they failed where
       PDK_ROOT differs.
     - minor
     - Every block deck includes a header that ``make block`` writes from ``$PDK_ROOT`` and the
       corner name.
     - ``make blocks``.
   * - R16
     - CI took 44 minutes on 8 cores against an aim of 30, and the parasitic deck held four
       macros in one run.
     - minor
     - The parasitic bench is split by n-well tie into two decks of two macros each.
     - CI wall time, recorded in the README.
   * - R17
     - The steady bench's reverse charge through the PMOS switches (4.4 pC per period) was the
       forward charge. A deck in which the switch conducts in a known direction shows that
       ngspice gives the kit device's ``[id]`` as a magnitude in both directions, so the figure
       summed both.
     - serious
     - The direction is taken from the sign of ``[vds]``, and forward and reverse charge are
       printed apart. The pump is clocked by the transistor clock generator, so dead time on
       the flying clocks would show. Reverse charge is 0.0006, 0.0000 and 0.0046 pC per period
       against 4.40 pC forward (tt, slow_cold, fast_hot, schematic).
     - ``make block BENCH=pmos_sign``; ``make switches`` at every corner;
       ``tests/test_switches.py``.
   * - R18
     - At slow_cold the benches read VOUT before it had settled (no-load mean 3.318 V over 2.0
       to 2.5 us against 3.295 V settled).
     - minor
     - The tail is the closed-loop pole that the divider's feed-forward zero leaves in VOUT,
       with the time constant of the upper string and that capacitor (0.4 us at tt, 0.5 us at
       slow_cold). A smaller capacitor shortens it but raises the slow_cold undershoot past its
       limit, so the capacitor stays. PGOOD, and with it the regulator's hand-over, comes
       from a 500 ns filter on PGT, once VOUT has nearly stopped ramping, so VOUT is near its
       final value when the outer loop takes it. Every window starts after its figure has
       settled at slow_cold.
     - vout and steady benches at slow_cold.
   * - R19
     - The pole at the pass gate is the pass device's transit frequency over N, which at the
       first design point (N = 100, 210 uA) lies at 4.9 MHz, below the 7.4 MHz inner
       crossover, so the inner loop has 31 degrees at 210 uA and 4 degrees with the clocks held.
     - serious
     - N (80) and C_VPMP (about 440 pF) are chosen so that N^2 gm1 stays under half the pass
       device's transit frequency times C_VPMP. A load of about 200 uA on VPMP while the clocks
       are held keeps the margin there. The inner loop keeps at least 53 degrees.
     - ``make block BENCH=ldo_inner`` at 0, 210 and 520 uA at every corner.
   * - R20
     - gm1 of the inner loop's follower was taken from a weak-inversion figure, twice the
       kit's, so Z_VPMP reaches 114 to 740 Ohm at the first design point.
     - serious
     - gm1 is taken from kit sweeps, and N gm1 of at least 12.5 mS is required at 520 uA and
       fast_hot.
     - ``make block BENCH=ldo_stab`` at every corner; undershoot row.
   * - R21
     - Cutting a start-up boost of the fold current at PGOOD drops VPMP by 64 to 156 mV, so the
       100 uA target falls to 3.03 to 3.11 V and PGOOD can chatter.
     - serious
     - Nothing in the inner loop is switched by PGOOD. The slew boost on X is driven by a
       replica of M1, so it turns off by itself once VPMP reaches its target.
     - wake bench at every corner (PGOOD and READY stay high after their first rise).
   * - R22
     - The start-up slew is limited by the OTA output node, which a 10 uA tail charges at
       1.25 V/us, so the wake-up takes 1.9 to 2.0 us.
     - serious
     - The start-up amplifier has a tail of about 60 uA with a degenerated pair, so it slews
       the node fast while its loop stays slow.
     - wake_time row at every corner.
   * - R23
     - The pass gate cannot reach 0.6 V at slow_cold and 520 uA with a practical width; at
       500 um it sits at 0.42 V, which leaves the cascode and sink 0.41 V.
     - minor
     - The headroom table is corrected and the cascode and sink are sized for it.
     - ``make block BENCH=ldo_inner`` at slow_cold, 520 uA.
   * - R24
     - A 2:1 start-up pair sets VPMP near 1.19 V, not 1.15 V, so VOUT heads for 3.51 V at no
       load before the hand-over.
     - minor
     - The start-up target is a res_high_po tap of VREF, switched in only while PGOOD is low.
     - vout bench at every corner (no-load VOUT approaches 3.3 V from below).
   * - R25
     - The start-up loop had no stability check, and its crossover came within a factor of two
       of the inner loop's.
     - minor
     - The start-up pair is degenerated so its crossover stays at 2.4 to 3.9 MHz, and its loop
       gain is shown with PGOOD low.
     - ``make block BENCH=ldo_startup``.
   * - R26
     - The regulator's current table left out the cascode bias and took a fold current below
       what R19 and R20 need.
     - minor
     - The table is redone (34 uA at tt and 44 uA at fast_hot, start-up amplifier off), and
       efficiency is checked at fast_hot.
     - efficiency row at fast_hot.
   * - R27
     - The comparator's hysteresis, about 50 mV at PGT in the plan, is 48 mV at tt and 60 mV at
       fast_hot but only 2 mV at slow_cold (trips read on the filtered PGT in the model bench's
       comparator run), so near the trip PGOOD could follow ripple there.
     - minor
     - None at first, because READY needs 16 clocks of synchronised PGOOD. The comparator was
       then rebuilt under R33, and its hysteresis now holds over corners.
     - model bench (trip_rise_v and trip_fall_v at every corner), sequencer bench (PGOOD pulses
       of 1 to 15 clocks).
   * - R28
     - The sequencer's flip-flops clear on an EN edge in simulation, so with EN low from power-up
       its outputs stayed unknown and the co-simulated benches needed a bench-only power-on pulse.
     - minor
     - The outputs are gated by the level of EN, as the silicon's level-sensitive clear would
       make them, so they are known while EN is low.
     - logic_reset row (Icarus reset test, EN low from time zero with no edge).
   * - R29
     - Joining GATE and GATEN to recycle their charge: the two gate clocks never move in
       opposite directions at once (GATE rises before the flying edge and GATEN falls after it,
       1.47 ns apart at fast_hot), so the only time they differ both PMOS of a stage are meant
       to be off. Joined at 0.99 V, both boosted gates sit 0.89 V under their stage output, past
       the 0.83 V threshold at fast_hot, and about 0.44 pC a period flows back from MID and VOUT.
     - serious
     - The gate clocks get no equaliser. Only the flying pair of each cell, whose nets move in
       opposite directions at one moment, is equalised.
     - ``make switches CORNER=fast_hot`` (forward and reverse charge through the PMOS switches
       with the transistor clock generator); efficiency row.
   * - R30
     - A fixed equalising window of 1.5 ns is longest at slow_cold, where neither switch of a
       stage conducts until the drivers resume. Each edge gains 0.66 ns of dead time, Rout rises
       8.6% and the undershoot reaches 117 to 123 mV against 120 mV.
     - serious
     - No equaliser was adopted, and the clock generator is unchanged. The two equalisers built
       (fifth and sixth attempts in Design failures) both end on a level, not after a fixed
       window. ``make sizing`` puts the fifth (1.39 ns join, 1.57 ns more dead time at
       slow_cold) at +17.6% of Rout and the sixth (1.08 ns join, 0.42 ns more) at +5.0%, just
       over the 5% allowed. The sixth also raised the undershoot at slow_cold to 119.2 mV.
     - ``make sizing`` (Rout at slow_cold with the equalise in its clocks);
       ``make block BENCH=tb_clkgen`` at every corner; undershoot row at slow_cold.
   * - R31
     - Two budget lines were low: two equal gate nets can share at most half of their 91 uA, and
       200 M equalising pulses a second cost 16 to 30 uA. With the flying equaliser alone the
       total is about 799 uA (20.9%), resting on a recovery that was not measured.
     - minor
     - The budget is restated with the 1 MOhm divider and gate-clock drivers sized for their
       0.5 pF load, for about 739 uA (22.5%). The divider was built at 1 MOhm (3.3 uA).
       Gate-clock drivers sized for 0.5 pF saved 18 uA but let more charge flow back through
       the PMOS switches, and the sixth attempt's equaliser saved 161 uA at fast_hot for 27.7 uA
       of its own logic, so neither was adopted. The efficiency at fast_hot is 19.41% (steady
       bench, extracted pair, CI run of revision 03ed97e) and the row stays on the pending list.
     - efficiency row at fast_hot; the model bench's split of the supply current.
   * - R32
     - Each edge gains two fast transitions, which may add 30 to 40% of time steps and take CI
       from 86 to about 115 minutes.
     - minor
     - The sixth attempt's equaliser about doubled the CPU time of the macro benches (steady at
       fast_hot 400 s against 213 s, loadstep at slow_cold 1078 s against 621 s), which was one
       reason it was not adopted. With the clock generator unchanged the rate is unchanged.
     - CI wall time per bench, in the README.
   * - R33
     - The power-good comparator's hysteresis collapses at slow_cold (trips 3.030 and 3.025 V at
       VOUT, against 126 mV of hysteresis at tt). PGOOD low turns the start-up amplifier back
       on, so a trip that chatters disturbs regulation. This is R27, which had been left.
     - serious
     - The standard-threshold diode loads needed about 1.2 V at ss and -40 C, which left the
       input pair in triode and the latch with no gain. The first stage is now a pair with a
       low-threshold mirror load, and the hysteresis comes from two input units that join the
       PGT side while PGOOD is high, so it rests on a ratio of devices. The hysteresis at VOUT is
       121 to 157 mV at every corner and crossing (``make block BENCH=pgcomp_trip``, schematic).
     - pg_hysteresis row (model bench, hysteresis at VOUT beside the trips, every corner);
       ``make block BENCH=pgcomp_trip`` at every corner and crossing.
   * - R34
     - The datasheet tells the radio to wait for READY, which came 1.52, 1.80 and 1.46 us after
       EN (tt, slow_cold, fast_hot), 0.2 us inside 2 us at slow_cold, and no figure held it.
     - serious
     - The wake bench prints EN to READY (``t_ready_us``), and the ready_time row of
       ``signoff/hemp.toml`` holds it at 2 us at every corner, beside the wake-up row. It is
       1.56, 1.92 and 1.46 us at tt, slow_cold and fast_hot (CI run of revision 03ed97e).
     - ready_time row at every corner.
   * - R35
     - CI took 86 minutes on 8 cores against the 30-minute aim, and the vout bench's 31 runs took
       146 CPU minutes, because every macro bench woke the macro from zero and read its windows
       after the wake-up.
     - serious
     - The vout, steady, loadstep and stab benches start near their operating point and read
       windows that their scripts check for settling. They hold the sequencer's outputs, which
       are constant there, because the co-simulation's bridge cut ngspice's step about
       fourfold, and they limit the step themselves where their figures need it. The wake,
       clock-stop and model benches still wake the macro from zero with the sequencer
       co-simulated, the parasitic decks drive DISCHARGE and DRIVE_EN at the clock edges where
       the sequencer moves them, the wake deck ends 0.7 us after EN falls, and the faults stay
       on the wake bench, whose wake-up they change.
     - CI wall time and the table of bench times in the README: 41 minutes for the whole of
       ``.ci/run`` on a clean clone of revision 03ed97e.
   * - R36
     - The loadstep bench stepped at 2.5 us while VOUT was still falling from the wake-up (3.307 V
       at tt against 3.3016 V settled), so the undershoot read about 5 mV high.
     - minor
     - The bench starts at its operating point and steps at 2.2 us, and its script fails when the
       mean of VOUT over the 10 clock periods before the step has moved more than 1 mV.
     - loadstep bench at every corner; the script's test of a VOUT still falling at the step.
   * - R37
     - With EN high and CLK stopped at 3 us (100 uA, tt), VOUT fell to 0 V and PGOOD fell, but
       READY stayed high to the end of the run, because the sequencer needed clock edges to
       leave its ready state. A radio that trusts READY would then drive an unbiased antenna
       switch.
     - serious
     - READY is now gated by a flag that the level of PGOOD (and of EN) clears without a
       clock, and that is set only as the count enters the ready state, so a PGOOD drop always
       costs a new count of 16 clocks. With CLK stopped during regulation READY falls 0.31, 0.36
       and 0.45 ns after PGOOD at tt, slow_cold and fast_hot (clock-stop bench, extracted pair,
       CI run of revision 03ed97e).
     - ready_clock_lost row (clock-stop bench at every corner); the sequencer testbench (PGOOD
       taken away with CLK stopped, READY within 1 ns and back 17 clocks after CLK restarts).
   * - R38
     - An equaliser enable taken at a CLK edge can change inside cell B's join: at ss with high
       passives cell B's flying crossings fall 0.21 to 0.75 ns before CLK's edges, inside its
       join window of 1.35 to 3.22 ns, so the enable either never loads or changes with both
       final stages let go.
     - serious
     - Each cell takes the enable from its own phase, through two flip-flops loading on the
       falling phase edge, ahead of its hold-off chains. The equaliser built that way was
       taken out of the clock generator again for the reasons in R40 and in Design failures
       (seventh attempt with the drawn pair), so the product has no enable to take today.
     - ``tb_clkgen`` at all eight corners with HIGH and READY switched 0.45 ns before a CLK
       fall, inside cell B's join window at ss, run on the equaliser of revision 1adb324:
       every first and last join was whole and none came before the enable. The testbench
       went out with the equaliser, so no run covers it now.
   * - R39
     - The budget of the equaliser counted the split final stage twice. The measured levers give
       792 uA at fast_hot, 21.05%, and a 21% bound would rest on 0.05 points.
     - serious
     - Bound restated at 20.5% in CI and 22% as a goal. The rebuilt equaliser gave 21.38% at
       fast_hot, and 21.77% with the gate-clock drivers at half width (steady bench, extracted
       pair), but it is not in the product (R40). Gate-clock drivers at a quarter of their first
       width and flying drivers with half-width middle stages are, and give 20.25% there (CI
       run of revision d5d9343), which meets the specification's 20% and misses the 20.5% held.
     - efficiency row and the project's efficiency_margin row at fast_hot (steady bench);
       ``signoff/pending``.
   * - R40
     - With the equaliser at tt and fast_hot the CPU time of CI grows by 7000 to 9500 s, about
       59 to 65 minutes against the 45 held.
     - serious
     - The supply detector keeps the equaliser off below about 1.86 V, so that only fast_hot
       would run it. That did not save the time: ngspice evaluates every device at every time
       point whether it switches or not, and the equaliser took the clock generator from 143
       to 459 transistors. The matrix load of the steady deck at fast_hot took 3.3 times as
       long for the same time points, and every macro bench at every corner slowed about
       threefold. The equaliser was taken out, and a next one must cost far fewer devices.
     - Design failures (seventh attempt with the drawn pair); CI wall time and the table of
       bench times in the README. Without the equaliser the CI run of revision d5d9343 took 52
       minutes, over the 45 held, because every macro run took 20 to 35% more CPU time than
       before.
   * - R41
     - The bounds did not judge the equaliser where it costs most: at ss and -40 C its restart
       from mid-swing runs on VPMP whatever VDD is, and a hysteretic detector started inside
       its band takes either state.
     - minor
     - The enable is HIGH and READY, so no wake-up runs with the equaliser. A load-step deck
       brings VDD from 1.98 V down to 10 mV above the detector's falling trip at slow_cold and
       prints the detector's state. With the equaliser of revision 1adb324 it dipped 93.7 mV
       there, HIGH held (89.9 mV without the equaliser). The steady bench can bring VDD to its
       value from either side, so the detector starts in a defined state.
     - ``loadstep_high`` in ``benches/equaliser.toml``, outside the sign-off until an
       equaliser is built (listed in ``signoff/pending``).
   * - R42
     - The output settles slowly after the hand-over. At slow_cold VOUT sags to about 3.24 V
       after PGOOD before it creeps to 3.291 V, so READY rises with VOUT 1.3% low, and at
       fast_hot it peaks 1.1% over its final value.
     - minor
     - The wake bench prints VOUT's error from its final value as READY rises
       (``ready_error_pct``, VOUT averaged over the clock period before READY), and the
       datasheet gives it at every corner: -0.44%, -1.42% and +0.31% at tt, slow_cold and
       fast_hot (CI run of revision d5d9343). No fix yet, and slow_cold misses the 1% goal.
     - wake bench at every corner; the wake script's tests of a known RC step and of an
       overshoot of either sign.
   * - R43
     - The steady bench left out the sequencer's gates. Counted, their clock draws 17.7 uA and
       the efficiency at fast_hot falls to 19.82%.
     - minor
     - Flops' clock gated off in the ready state: 0.44 uA, 20.24%.
     - steady bench with the gates
   * - R44
     - The datasheet claimed known RTL outputs after power-up with EN low and no edge, and a
       valid READY while VDD ramps with EN high.
     - minor
     - Both statements narrowed, with advice under Model and Integration.
     - seqreset test, documents only
