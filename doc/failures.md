# Design failures

Each note gives what failed, its cause and the fix. Figures are from simulations with the well parasitics in place, either from the block testbenches in `benches/blocks/` (schematic) or, where a note speaks of the macro, from the benches of `signoff/hemp.toml` (wake, vout, steady, loadstep) at the corner it names. Macro figures are from the schematic pair up to the notes on the drawn pair, and from the extracted pair after them, as each note says.

## Pump

**Switch width against plate current.** The first unit cell used 60 um switches. Rout was 896 Ohm at tt, but the plate and junction current from VPMP reached 218 uA at fast_hot, mostly from the switch junctions and gate capacitance on the pumped nodes. Both switches were trimmed to 50 um, which keeps Rout at 1.03 to 1.08 kOhm at slow_cold and brings that current to 191 uA (`make sizing`).

**No n-well junction model.** The kit's combined library has no n-well to substrate diode, so a plain n-well could not use a kit subcircuit. `nwell_par` carries a copy of the kit's older ps2nw card at its typical values. Deep n-wells use the kit's ps2dn subcircuit.

**Switch charge read as reverse.** The steady bench printed 4.4 pC per period as charge flowing back through the PMOS switches. A deck in which one switch conducts in a known direction (`make block BENCH=pmos_sign`) shows that ngspice gives `[id]` of the kit's pfet_g5v0d10v5 as a magnitude in both directions (+737 uA forward, +706 uA reverse), while `[vds]` keeps its sign. The old figure was therefore all the switch charge, nearly all of it forward. The direction is now taken from the sign of `[vds]`, and forward and reverse charge are printed apart (`make switches`).

**Switch probes in the extracted pair.** In the sign-off runs the pair is simulated as extracted, and its devices are renumbered, so the steady bench's probes of the switch currents no longer existed and the bench lost its ripple and efficiency figures with them. The switch charge moved to a block testbench (`pump_clocked`), where the transistor clock generator drives the schematic pump at a fixed VPMP. The steady bench reads only VOUT, the VDD current and the load.

**Probes of the boosted gates.** When the boosted gate nodes became ports of the cell, so that the clamps' PNPs could sit outside the drawn pair, the `pump_steady` testbench lost its probes of those nodes. They are now read at the pump's level (`xpump.a_ga1`).

## Clock generator

**Shutdown current of the clock gate.** Shutdown current first read 77 nA. About 45 nA was averaging error at default tolerances. The other 23 nA was real, because the NOR gate had its CLK PMOS at the rail side and the node below it was recharged from VDD every cycle. The series PMOS devices were swapped, which gives 8.7 nA.

**Corner spread of the quarter-period delay.** The first delay line sensed each slow fall at VDD/2, so the delay ran from 4.45 to 7.02 ns. A low-threshold sense inverter makes the slow fall track the RC product rather than VDD, which gives 4.4 to 6.7 ns.

**Gate-clock non-overlap.** With a two-inverter hold-off the non-overlap before a flying clock falls was 0.45 ns. Three long-channel inverters raise it to 1.03 ns at tt.

**Gate keeper at low VPMP.** At low VPMP the keeper of the gate clock overpowered the 1 um NMOS that senses the flying clock, so the gate clock never fell. The sensing NMOS was widened to 4 um and the keeper lengthened to 2 um.

**Flying-clock drivers sized for the wrong load.** The flying-clock drivers were first sized for 1.5 ns edges into 24 pF to ground, with a final stage of 140 and 560 um. In the macro the flying capacitor's far plate moves with the driven one, so the driver sees far less, but the taper chain's own gate charge cost 314 uA from VPMP. Efficiency at tt was 18.4% in the steady bench. The chain was cut to a quarter of that width.

**Drivers at low VPMP.** The flying clocks first swing fully at VPMP = 0.80 V at tt and 0.98 V at slow_cold. Low-threshold PMOS devices in the chain moved that to 0.88 V at slow_cold but brought PGOOD only 9 ns earlier, because the thick NMOS switches get no more than VPMP of gate drive anyway, and their leakage took fast_hot efficiency from 21.4% to about 20%. The standard-threshold chain was kept.

**Clock testbench loaded with the whole flying capacitor.** The first `make crossings` run found `tb_clkgen` failing at slow_cold with low passives, and the same deck failed at slow_cold too. Its flying clocks still drove 24 pF to ground, the load that the first drivers were sized for. The slimmed drivers (above) reach less than 90% of VPMP into that load before the clock turns, so the gate clocks, which sense the flying clock, never fell. In the macro the far plate moves with its clock, and the macro wakes at both corners. The testbench now loads each flying clock with 6 pF, about three times the drawn bottom plate, junctions and transferred charge, and passes at every corner and crossing.

## Regulator and comparator

**Boost that drove VOUT to 4 V.** The first tail boost shorted the OTA's degeneration resistors to reach the whole 20 uA tail. VPMP then slewed at 2.7 V/us, but the OTA stayed saturated until PGOOD rose. Because VOUT lags VPMP by Rout times the output capacitance and the clock start, VPMP overshot to 1.45 V and VOUT reached 4.08 V. The degeneration is now kept during the boost, so the OTA goes linear before the target.

**Boost that did nothing.** The second tail boost ran into the 33 kOhm degeneration resistors, so the tail node sat at 75 mV and the boosted OTA still slewed VPMP at about 1.5 V/us. A separate start-up amplifier now drives the pass gate while PGOOD is low and holds VPMP near 1.15 V through a 3:1 pair, so the pump's lag is outside that loop. VPMP rises at 3.25 V/us at tt.

**VPMP below ground at enable.** The pass-gate preset pulls the Miller capacitor down while the VPMP decoupling is still depleted, so VPMP dipped to -0.12 V (-0.16 V at slow_cold) before the pump clocks started. A probe run with the Miller capacitor moved to VSS showed no dip, and the gate clocks stayed parked through it. An edge of the same charge from the enable is now coupled onto VPMP through two MIM capacitors, and the dip is 1 mV.

**Start-up target too low.** With an 8:1 pair in the start-up amplifier, VOUT at its target sat below the PGOOD trip and never rose. With 4:1, settling after PGOOD took 0.6 us. The pair is 3:1, and the main amplifier can still pull the target up.

**Start-up mirror sneak path.** Pulling the start-up mirror's gate to VDD fed the pass gate backwards through the pair, which held it near 0.45 V and broke the loop at slow_cold. The mirror's supply is switched by a PMOS instead.

**OTA headroom at slow_cold.** The PMOS diode loads needed about 1.1 V at -40 C, which left the input pair almost no drain voltage. The OTA is now a current-mirror amplifier with wide weak-inversion loads (40/0.5) and pair (20/0.5), whose output reaches within about 0.1 V of either rail.

**PGOOD early on the divider lead.** The larger feed-forward capacitor lifts PGT while VOUT ramps, so PGOOD rose at VOUT of about 2.3 V. A 400 kOhm and MOS capacitor filter of about 350 ns on PGT inside pgcomp cancels the lead.

**No-load VOUT of 3.58 V.** In the vout bench at slow_cold, VPMP passed 1.15 V before PGOOD and kept rising to about 1.22 V. After the hand-over only the main amplifier drives the pass gate, at about 0.13 V/us, and at no load VOUT can fall only through the 10 uA divider, so the excess stayed for microseconds. The VREF side of the start-up pair now reaches the pass gate through a PMOS and NMOS mirror that can pull it to about 0.1 V, the pair is 2:1, and no-load VOUT approaches 3.3 V from below at every corner.

**Kick at the hand-over.** PGOOD cut the start-up mirror's supply before the tails stopped, so for about 20 ns only the pull-down was on and VPMP jumped about 15 mV. The header is now cut one gate after the tails.

**Slow wake at slow_cold.** The wake took 2.32 us at slow_cold because VPMP sagged to 1.10 to 1.13 V while the pump charged VOUT, with the start-up device deep in triode. The mirror above holds 1.15 to 1.16 V, and the wake takes 1.80 us in the regulator's own runs.

**Feed-forward capacitor and PGOOD.** With a 1.57 pF feed-forward capacitor across the upper divider string, the VOUT ramp coupled onto FBD and PGT, so PGOOD rose at VOUT = 2.17 V and the loop stalled the ramp. The capacitor was cut to 0.8 pF (zero near 950 kHz), which still keeps 60 degrees of margin at tt.

**OTA mirror at slow_cold.** At ss and -40 C the 2/1 PMOS mirror needed about 1.24 V of source-gate voltage, so the input device had no drain-source voltage left, the OTA output railed low and VOUT went to 4.6 V. The mirror was widened to 16/1 so that it runs in weak inversion.

**Undershoot with the OTA alone.** The first regulator held VPMP with its OTA and pass device only, so Z_VPMP was 140 to 200 Ohm at 1 MHz and the 10 to 100 uA step dipped 130 to 160 mV against 120 mV. A folded flipped voltage follower now holds VPMP inside the OTA's loop, with a 1:80 mirrored pass device, and Z_VPMP is 43 to 76 Ohm up to 1 MHz (`ldo_stab`). The design and its own review are in the regulator section of the documents.

**Divider zero against the wake tail.** With the 1.8 pF feed-forward capacitor, VOUT settles its last part after PGOOD with the time constant of the upper string and that capacitor (0.4 us at tt, 0.5 us at slow_cold), because the loop holds FBD while VOUT follows through the capacitor. The wake took 1.94 us at slow_cold with the first drawn pair. A 0.72 pF capacitor cut it to 1.38 us but raised the slow_cold undershoot from 112 to 153 mV, because the same zero speeds the loop's answer to the step. A PGT filter of about 700 ns, which hands over later when VOUT is nearer its final value, gave 1.80 us but left the no-load VOUT at 3.327 V in the vout window, still falling. The 1.8 pF capacitor was kept. Once the level shift was mended (below), the hand-over at slow_cold pulled VPMP down to 1.137 V and the wake took 2.06 us, over its limit. A 500 ns filter on PGT hands over once VOUT has nearly stopped ramping, and the wake takes 1.48 us there, with the no-load vout window 4 mV above its settled value.

**OTA output against VDD at a crossing.** `make crossings` found the outer loop gain at 12 dB, against 38 dB at the sign-off corners, at ff, 1.62 V and 85 C. The level shift's NMOS had its body on VSS, so body effect raised its Vgs to about 0.55 V, and O had to sit at 1.45 to 1.51 V, 0.11 to 0.17 V under VDD, where the OTA's mirror leaves saturation. VOUT still settled at 3.2475 V at 100 uA there. The follower now sits in its own p-well over deep n-well with its body on VC, which gives 32 dB there (`ldo_stab`), and the vout row at that crossing is kept in `signoff/hemp.toml`.

**Comparator hysteresis lost at slow_cold.** The model bench read the power-good trips at VOUT = 3.030 V rising and 3.025 V falling at slow_cold, 5 mV of hysteresis against 126 mV at tt. The cross-coupled load's standard pfet_01v8 diodes needed about 1.2 V at ss and -40 C, so both sides sat near 0.4 V, 30 to 60 mV above the tail. The input pair ran in triode and the latch had almost no gain (pgcomp_trip, slow_cold, schematic). Low-threshold loads brought the gain back, but the rising trip then fell 14 mV under VREF at fast_hot, because the diode on the PGT side began to conduct while the cross device that sets that trip was still in triode near VDD. The first stage is now a mirror-loaded pair with low-threshold loads, and its output is compared with the diode's node, so the rising trip sees a balanced pair. The hysteresis comes from two more input units that join the PGT side while PGOOD is high. pgcomp_trip reads the trips at 3.105 to 3.106 V rising and 2.949 to 2.984 V falling at all eight corners of the block testbenches (121 to 157 mV of hysteresis, schematic).

**PGOOD high at enable.** The first mirror-loaded comparator drove its output buffer from a PMOS against a current sink, with nothing holding that node while the bias was off. PGOOD pulsed high as EN rose, the regulator handed over at once, and VOUT peaked at 3.49 V at slow_cold (ldo_wake, schematic). While EN is low, the first stage's output is now held at VDD and the second stage's output at VSS, and PGOOD rises at 1.03 us in the same testbench.

**Kick on the filtered PGT.** When the first stage switches, the input units kick the filtered PGT by up to 12 mV, because that node now carries only about 0.3 pF. Read at the moment PGOOD switches, the rising trip came out at 1.2055 V against 1.1999 V just before (pgcomp_trip, tt). The testbench and the model bench's comparator deck read the filtered PGT 20 ns before PGOOD switches.

**Comparator filter loading the divider.** With the 1 MOhm divider, the source impedance at PGT rose from 78 to 237 kOhm. Holding the filter's time constant with a 340 kOhm resistor let the filter load the tap above a few hundred kHz, which pulled FBD down with it, so the outer crossover at 100 uA fell from 767 to 583 kHz at tt (ldo_stab, schematic). The filter is now 1.5 MOhm into about 0.3 pF, which loads the tap as little as the old filter did.

**Divider ratio over mismatch.** The 7.5 kOhm units of the 330 kOhm divider, 0.35 um wide, spread the set point by 10.0 mV at one sigma, so 30 mV at 3 sigma against the 10 mV budget (fbdiv_match at tt, 100 samples, schematic). The body mismatch of res_high_po falls with the square root of its area and its head mismatch with that of its width. The 22.7 kOhm units of the 1 MOhm divider are 0.69 um wide and 47.15 um long and spread the set point by 2.6 mV, 7.8 mV at 3 sigma (same testbench). Those figures came from samples seeded by setting `rndseed` before `reset`, which ngspice does not repeat from one run to the next. The testbench now seeds each sample with `setseed`, from 1 because `setseed 0` does not repeat either, and two runs give the same 2.56 mV at one sigma and 7.68 mV at 3 sigma.

## Layout of the cell pair

**Flying-capacitor straps that coupled the phases.** The first drawn pair placed each stage's flying capacitors as a 2 x 7 checkerboard with metal5 straps across every row, so each phase's strap ran over the other phase's top plates. That put 249 fF between S1A and S1B (and between S2A and S2B). The extracted pair needed about 3% more VPMP, and the tt wake-up took 1.474 us against 0.795 us on the schematic (old regulator). Each stage is now one row of 14 capacitors in alternating phase, and each top plate reaches its metal5 bus through a finger over its own plate only. The coupling is below 5 fF, and narrower bottom-plate tabs (4 um) halved the FLY to FLYN coupling from 208 to 110 fF.

**Estimates refused by LVS.** The unit cell carried its bottom-plate and wire capacitance as ideal capacitors, and LVS refuses a schematic that holds ideal elements. The estimates were dropped, because every simulation now uses the extracted pair. A `--schematic` run of the pair therefore carries no plate or wire capacitance.

**Well capacitance counted twice.** Magic extracts the n-well and deep n-well capacitance to substrate of the drawn pair (about 117 fF for each PMOS well and 108 fF for each deep well), and `nwell_par` in the level above carries the same junction again. The kit's deep n-well diode can't be split into its current and its capacitance, so this is left as it is. It adds about 0.1 pF to MID, VOUT and VPMP, which carry tens to hundreds of pF.

**Wiring capacitance that cost the efficiency row.** With the first drawn pair, efficiency at 100 uA fell from 22.6% (schematic pair) to 16.8% at fast_hot and 19.4% at tt, which misses the 20% row. Removing groups of extracted capacitors from a copy of the netlist (steady bench, fast_hot) put 111 uA of the 254 uA of extra supply current on capacitance to VSS, mostly the MIM bottom plates of FLY and FLYN (about 268 fF each), and 143 uA on capacitance between nets of opposite phase (FLY to FLYN alone 110 fF and 53 uA). Capacitance in parallel with the MIM devices cost nothing. The alternating columns put the two clock straps side by side for the whole row, and the channel tracks and the buses between the rows alternated in phase. Each row now holds the phase A columns on the left and the phase B columns on the right, a phase B column is the mirror of a phase A column, each clock strap runs under its own group only, row 1 takes phase A down so that both buses between the rows carry phase A, and the channel tracks are grouped by phase. Opposite-phase coupling in a cell fell from 243 to 28 fF. Efficiency is now 22.0% at tt and 18.9% at fast_hot. The rest is mostly the bottom plates, which a MIM in this PDK always has, so fast_hot stays on the pending list.

**Where the supply current goes at fast_hot.** The model bench splits the macro's supply current into parts from block runs at fast_hot with the extracted pair: 58 uA of bias with the start-up amplifier off, 181 uA for the gate clocks on VDD, 324 uA drawn from VPMP by the flying-clock drivers and the pump at no load, and 2.95 times the output current from VPMP. At 110 uA of load and divider current that is 888 uA, or 18.8% efficiency, against 833 uA for 20%. The 324 uA at no load is the largest overhead, which is where a next attempt must cut 55 uA. A block run at fast_hot with the pump's supply split from the drivers' (pump pair at VPMP = 1.17 V, 10 uA load) puts 387 uA on the flying-clock drivers' rail and 22 uA on the pump's own input, so the overhead is in the drivers and the flying nodes they switch. With the pump removed, the drivers alone draw 109 uA from VPMP and 90 uA from VDD, which is the switching of their own gates and drains: a break-before-make final stage or a stronger pre-driver moves either by under 8 uA. The remaining 240 uA charges about 1 pF on each flying clock net, of which the MIM bottom plate is about a quarter and the switch junctions, cross-coupled gates and wiring of the flying nodes the rest.

**Smaller flying-clock drivers (second attempt with the drawn pair).** Halving the final stage of every flying-clock chain (140 and 35 um to 70 and 17.5 um) cut the drivers' current at fast_hot and 100 uA by 29 uA, about 0.6 points of efficiency, but VOUT at a held VPMP fell by 68 mV at slow_cold (Rout up by about 0.6 kOhm), which the undershoot row, at 110 mV of its 120 mV there, cannot take. Not adopted (pump pair at a held VPMP, extracted pair, block run).

**Break-before-make final stage (third attempt with the drawn pair).** Driving the final PMOS and NMOS of each flying chain from separate pre-drivers, skewed so that each turns off before the other turns on, cut the drivers' current at 100 uA by 8 uA at fast_hot and 24 uA at slow_cold and raised VOUT by 9 and 14 mV. That is about 0.4 points at fast_hot, far from the 1.2 points missing. Not adopted, because the driver change would need the whole macro verified again for a gain that does not meet the row (same block run).

**Lighter feedback divider (adopted).** The 330 kOhm divider carried 10 uA of the 110 uA that the pump delivers at full load, and each microampere at VOUT costs about 2.95 at VPMP. The divider is now 44 units of 22.7 kOhm (1 MOhm, 3.3 uA), with its feed-forward capacitor scaled to 0.70 pF to keep the zero, and the comparator's filter rebuilt for the higher tap impedance (Regulator and comparator, above). The efficiency at fast_hot rose from 18.87% to 19.39% (steady bench, extracted pair), and it is 19.41% in the CI run of revision 03ed97e. The undershoot at slow_cold rose from 111 to 114 mV and the phase margin there moved from 62.7 to 63.6 degrees, both inside their rows.

**Gate-clock drivers sized for their load (fourth attempt with the drawn pair).** The gate-clock chains were sized for 1 ns edges into 2 pF, but each gate net of the extracted pair is about 0.5 pF (two boost capacitors and their wiring). With 0.5 pF gate loads in `tb_clkgen` at fast_hot, half the width (final stage 4 and 12 um) cut the clock generator's own VDD current from 73 to 63 uA, and a quarter to 58 uA, though a quarter left each gate clock at 90% of its rise only after its flying clock had fallen through 90%. In the macro the half width raised efficiency at fast_hot from 18.87% to 19.26% (steady bench, fast_hot, extracted pair). The model bench's split at fast_hot put 163 uA on the gate clocks, against 181 uA before, and the undershoot (110.2 mV, loadstep bench) and wake-up (1.49 us, wake bench) at slow_cold did not move. But the slower rise of the gate clock let more charge flow back through the PMOS switches: 0.0073 pC a period against 0.0046 pC at fast_hot (`make switches`, schematic pump). A faster pre-driver gave 0.0065 pC, and only the full 24 um pfet, which saves nothing, kept it at 0.0042 pC. Not adopted, because the reverse charge must not grow.

**Level-ended flying equaliser (fifth attempt with the drawn pair).** At each edge the final stages of both flying drivers of a cell let go, a low-threshold switch driven from VDD joins FLY and FLYN inside the gate non-overlap, a detector on each node ends the join once either node crosses its level, and the drivers finish the edge. It was built with its detectors first on VPMP and then on VDD, and neither was adopted.

- Detectors and logic on VPMP. Low-threshold inverters on the 1.15 V rail trip 0.12 to 0.18 V above mid-swing over corners, but at slow_cold they work in weak inversion and took 1.5 ns to see a crossing, so the equalise ran to its safety limit every edge. In the macro this version gave 19.03% at fast_hot (steady bench, extracted pair), below the 19.26% without it, and the run took about twice the CPU time.
- Detectors on VDD, powered only during an edge window. Low-threshold pairs on VDD trip 0.15 to 0.22 V above mid-swing at every corner and crossing and see a crossing within 0.3 ns at slow_cold. The VPMP current at fast_hot fell from 567 to 337 uA (`tb_clkgen`, 2 pF flying loads), but the window, detector and latch logic, the EQ and EQB fan-out to the split last stage and the switch drive drew 157 uA from VDD, 62 uA of it for EQ and EQB alone, against the 25 uA budgeted. The net saving in the testbench was 69 uA.
- Dead time. Both gate clocks stayed high for 4.3 ns at each edge at slow_cold, against 2.7 ns without the equaliser (`tb_clkgen`, 2 pF flying loads), because letting go, waiting for both final pfets to turn off and resuming through the split last stage all run on the 1.15 V rail. The sizing report (`make sizing`, ideal clocks on the schematic pump) puts such an edge (1.39 ns plateau, 1.57 ns more dead time) at +17.6% of Rout at slow_cold, against the 5% allowed, and a plateau of 0.5 ns with 0.5 ns more dead time at +4.5%, about the most the undershoot row can take.

A next attempt needs an equaliser whose own logic draws well under 25 uA at fast_hot and that fits inside the existing gate non-overlap at slow_cold, adding no more than about 0.5 ns of dead time.

**Comparator-ended flying equaliser (sixth attempt with the drawn pair).** The final stage of each flying driver was split so that its PMOS and NMOS gates are driven apart. At each edge both final stages of a cell let go, and once the rising side's driver input has turned, a 12 um low-threshold NMOS switch driven from VDD joins FLY and FLYN. Each edge direction has its own comparator on VDD, a low-threshold PMOS pair with a 6:1 width ratio that trips just before the two nodes cross, powered only while its edge equalises and the switch is on. Its latched output opens the switch and turns the rising side's final PMOS back on straight from the VDD rail. A copy of the driver's input, held by the equaliser, releases the falling side's final NMOS, and the rising side's gate clock falls only once the latch has cleared. The table is from `tb_clkgen` with its flying loads cut to 2 pF (schematic clock generator, 0.5 pF gate loads), and where it gives two figures the first is with the equaliser and the second without it.

| Corner | VDD current (uA) | VPMP current (uA) | Dead time (ns) | Join (ns) | Gap as the join ends (mV) | Equaliser's own VDD current (uA) |
|---|---|---|---|---|---|---|
| tt | 276 / 253 | 360 / 559 | 1.84 / 1.49 | 0.63 | 17 | 23.9 |
| slow_cold | 243 / 224 | 353 / 551 | 3.22 / 2.79 | 1.08 | 7 | 20.0 |
| fast_hot | 310 / 283 | 379 / 567 | 1.35 / 1.11 | 0.42 | 10 | 27.7 |

The dead time is the mean of the two edges. Both gate clocks held their switches off across every join at all eight corners of the block testbenches (lowest 0.991 of VDD, at ff, 1.62 V and 85 C), and at fast_hot the clock generator drew 161 uA less in all. In the macro the efficiency at fast_hot rose from 19.39% to 20.57% (steady bench, extracted pair), which meets the row. The undershoot at slow_cold rose from 111 mV to 119.2 mV, inside its 120 mV row (loadstep bench, extracted pair).

It was not adopted, for four reasons:

- The equaliser's own logic drew 27.7 uA from VDD at fast_hot, against the 25 uA budgeted. Per cell that is 3.1 uA for the switch gate, 3.4 uA for the latch that drives the final PMOS's pull-down (a 6 um gate), 2.4 uA for the switch driver's input, 2.5 uA for the comparators, 1.7 uA for the crossing flags and 0.8 uA for the rest. Every smaller version paid in dead time. With 24.2 uA the equaliser added 0.50 ns at slow_cold, and the falling node reached 10% of VPMP 2.9 ns later than without it.
- At slow_cold the equaliser adds 0.42 ns of dead time with a 1.08 ns join, which raises Rout by 5.0% (`make sizing`), just over the 5% limit. The falling node also stays between 40% and 60% of VPMP for 1.28 ns, against 0.14 ns without the equaliser, and a 1.2 ns plateau, the longest that the sizing report takes with that dead time, gives +5.3%.
- The charge that flows back through the PMOS switches at fast_hot is 0.0047 pC a period, against 0.0046 pC with the unchanged clock generator (`make switches`, forward charge 4.405 pC in both).
- At slow_cold VOUT came within 2% of its target 1.576 us after EN, against 1.474 us without the equaliser, and READY rose at 2.001 us, against 1.921 us and the 2 us row (wake bench, extracted pair).

The equaliser also about doubled the CPU time of the macro benches: 400 s against 213 s for steady at fast_hot, 1078 s against 621 s for loadstep at slow_cold and 503 s against 250 s for wake at slow_cold. Most of the remaining dead time at slow_cold is the comparator and its latch (about 0.3 ns from a 0.1 V gap to the latch clearing) and the final PMOS's rise from mid-swing, and most of the logic current is gate charge on VDD. A next attempt needs a detector that ends the join earlier at slow_cold without a faster comparator, or a resume path that draws its drive from somewhere other than VDD.

**Supply-enabled flying equaliser (seventh attempt with the drawn pair).** The sixth attempt's equaliser was built again into the clock generator, this time enabled by HIGH and READY from the new supply detector, so that it runs only above a VDD of about 1.86 V and never during a wake-up. Each cell took the enable through two flip-flops clocked on the falling edge of its own phase, ahead of its hold-off chains, so a join could start or stop only between that cell's edges. Each slice's final stage was split into a pfet and an nfet with their own chains, tied together by transmission gates while the request was off. The join switch was a 16 um low-threshold nfet, ended by a 6:1 low-threshold pfet comparator on FLY and FLYN with a full-swing trip flag, and a 0.42 um pfet held each gate clock off while its cell's pair was joined. It was merged as 5e43111 (its own history runs from 0a8a2c6 to 1adb324) and taken out again in 12c5667.

In `tb_clkgen` at fast_hot with 2 pF flying loads it cut the VPMP current from 567 to 327 uA, and its own logic drew 42.6 uA from VDD with 0.43 ns more dead time at each edge. Both gate clocks stayed above 0.998 of VDD across every join, no cell joined before its enable rose, and the first and last joins of each cell were whole at all eight corners of the block testbenches, with the enable switched inside cell B's join window at ss. With the enable off the clock generator drew 1.6 to 2.1 uA more from VDD and 4 to 6 uA more from VPMP than before, its dead time was 15 to 40 ps longer (100 ps at slow_cold), and its shutdown current at fast_hot was 13.8 nA against 8.8 nA. In the macro (steady bench, fast_hot, extracted pair) the efficiency was 21.38%, and 21.77% with the gate-clock drivers at half width. With the enable held off it was 19.13% against 19.41%. The charge that flows back through the PMOS switches at fast_hot was 0.0071 pC a period with the equaliser on, 0.16% of the 4.41 pC that they pass forward (`make switches`, schematic pump). At ss and -40 C with VDD brought down to 1.841 V the load step dipped 93.7 mV with the equaliser on, against 89.9 mV without it (loadstep_high bench, extracted pair).

It was not adopted, for two reasons:

- VOUT jumped 14 to 24 mV each time the equaliser switched on or off, against the 10 mV allowed. With VDD ramped through the detector's trips at 0.05 V/us and 100 uA (eqswitch bench, extracted pair), the step was 14.1 and 15.4 mV at fast_hot, 18.2 and 18.7 mV at tt and 23.4 and 24.4 mV at slow_cold (on and off). The ramp alone moves VOUT by 1.9 mV in the same window. The VPMP current falls by about 240 uA at once, so VPMP and VOUT overshoot and the loop takes about 0.6 us to pull them back, and the reverse happens at turn-off. A next attempt needs a gradual hand-over, for example each cell and each edge direction enabled in turn, about a microsecond apart.
- The clock generator grew from 143 to 459 transistors and the macro from 317 to 665, and ngspice evaluates every device at every time point whether the equaliser is enabled or not. For 0.4 us of the steady deck at fast_hot both versions took the same 8300 time points and 32,000 iterations, but the matrix load took 72.7 s against 21.8 s (both runs side by side on the same machine). The steady bench took 573 s of CPU time against 176 s, the wake bench at fast_hot 726 s against 252 to 273 s, and the eqswitch bench 824 to 888 s at each corner. Every macro bench at every corner would pay about three times its CPU time, which puts `.ci/run` far beyond the 45 minutes held, and near the 120-minute limit.

**Gate-clock drivers at half width (eighth attempt with the drawn pair).** The fourth attempt's half-width gate-clock drivers (final stage 4 and 12 um) were tried again, now judged by the charge that flows back through the PMOS switches against the charge that they pass forward, instead of against its old value. Committed as b742e02, they raised the efficiency at fast_hot from 19.41% to 19.71% (steady bench, extracted pair). The reverse charge stayed under 0.2% of the 4.40 to 4.41 pC a period that the switches pass forward at all eight corners of the block testbenches: 0.0067 pC at fast_hot, 0.0088 pC at ff and -40 C, and at most 0.0063 pC elsewhere (`make switches`, schematic pump).

**Break-before-make final stage again (ninth attempt with the drawn pair).** With the half-width gate drivers, each flying driver's final pfet and nfet were driven from their own pre-drivers, the pfet's gate rising fast and falling slowly and the nfet's the other way round (707a46e). The flying clocks crossed nearer mid-swing at slow_cold (0.48 of VPMP against 0.37, `tb_clkgen`), but the efficiency at fast_hot fell from 19.71% to 19.62% (steady bench, extracted pair). Reverted in 123cea1.

**Gate-clock drivers at a quarter and an eighth of their width (tenth and eleventh attempts with the drawn pair).** A quarter of the first width (final stage 2 and 6 um, pre-driver 1 and 2 um, 5a711ce) gave 19.93% at fast_hot, with 0.0108 pC of reverse switch charge there (0.24% of the forward charge). At slow_cold the undershoot was 115.3 mV, the wake-up 1.495 us and READY 1.941 us after EN (loadstep and wake benches, extracted pair). An eighth (final stage 1 and 3 um, 88a5252) gave 19.88% and 0.30% of reverse charge, because the gate clocks then rose in 4.1 ns at slow_cold and the PMOS switches turned off late. The eighth was reverted in 541407a and the quarter kept.

**Narrower middle stages in the flying drivers (twelfth and thirteenth attempts with the drawn pair, adopted).** The two middle stages of each flying chain (2 and 6 um, then 8 and 28 um) draw their gate charge from VPMP every cycle. At three quarters of their width (5fcfc7c) the efficiency at fast_hot rose from 19.93% to 20.12%, and at half (72ed122) to 20.25%, which meets the specification's row (steady bench, extracted pair). With half-width middle stages and quarter-width gate drivers the undershoot at slow_cold is 115.7 mV, the wake-up there 1.556 us and READY 1.962 us after EN (loadstep and wake benches, extracted pair), the flying clocks still cross at 0.41 of VPMP at slow_cold and no gate clock overlaps its flying clock (`tb_clkgen`). The 20.5% held in the sign-off is still missed.

## Real-number model

**Regulator time constant read off the VPMP step.** The first model bench took the regulator's slew as the 10 to 90% slope of VPMP in the regulator's step on its pump load, and its time constant from the 90 to 98% approach. That step is not first-order. VPMP sags near 0.8 V while the pump starts, then climbs in bursts and overshoots once, so the time constant came out at 300 ns and the model woke in 1.41 us against 0.91 us for the transistors at tt, a 55.6% error (model bench at tt). The delay, slew and time constant are now fitted so that the model's pump, fed by the model's regulator, follows VOUT of the same step. The error is then 0.1% at tt.

**Pump line in the pump's weak region.** The first pass of pump runs held VPMP at VSET/3 (1.1 V). At slow_cold the pump barely works there, and VOUT still climbed 12 mV across the averaging window, so the bench stopped. The first pass now holds VPMP at the start-up amplifier's target of 0.98 VREF and only aims the second pass, whose VOUT must settle within 3 mV.

**Comparator trips from DC sweeps.** The trip points were first read from a DC sweep of PGT up and then down. The cross-coupled load is bistable near the trips, and the two sweeps gave the rising and falling trips in reversed order in one run and in the right order in another. The trips are now read in a transient, on the comparator's filtered input at the moment PGOOD switches, so the ramp's speed drops out.

**Pump line at slow_cold with the 1 MOhm divider.** The model bench stopped at slow_cold because VOUT of the second pump run (VPMP held at 1.180 V, 100 uA) still rose 3.4 mV across its 1.2 to 2.0 us window, against the 3 mV it allows. The same run with the 330 kOhm divider rose 2.6 mV. Runs of that deck to 4 us show the rise is the pump's own slow settling at slow_cold (0.2 mV between 3.2 to 3.6 us and 3.6 to 4.0 us), not a start too far from the end point, since a start at 3.23 V still rose 3.0 mV. The pump deck now runs to 3 us and reads its windows from 2.2 to 3.0 us, and the model bench runs through at every corner (wake-up error 7.25% at slow_cold in the CI run of revision 03ed97e).

## Integration

**Sequencer reset at power-up.** The sequencer's flip-flops are reset by an EN edge in the RTL. In the first wake run EN was low from time zero, so no edge reached Icarus and the state stayed unknown until the first clock. The testbench now gives the co-simulated RTL one EN edge 1 ns after start, as the level of EN does in silicon. The macro's own EN is not touched.

**Wake-up at tt.** The first whole-macro run woke in 2.02 us. VPMP dipped to -0.1 V before the clocks started, rose at about 1.5 V/us and VOUT then overshot to 3.42 V after PGOOD ended the boost. The regulator notes below give the causes and fixes. The same deck now wakes in 0.95 us at tt.

**Four sequencers in one run.** The parasitic bench holds four macros, and ngspice's Icarus bridge runs a single simulator in a process, so the second sequencer instance saw no ports. The bench now co-simulates one module that holds four sequencers.

**READY held with the clock lost.** With EN high and CLK stopped at 3 us (100 uA, tt), the pump stopped, VOUT fell to 0 V and PGOOD fell at 3.5 us, but READY stayed high to the end of the run, because the sequencer left its ready state only on a clock edge. READY now also needs a flag that the level of PGOOD (or of EN) clears without a clock and that is set only as the count enters the ready state. With CLK stopped during regulation READY falls 0.31 to 0.45 ns after PGOOD over the corners (clock-stop bench, extracted pair, CI run of revision 03ed97e).

**Sequencer's clock left out of the efficiency.** The steady bench held the sequencer's outputs through its output cells and left its gates out, so no efficiency or supply figure counted the sequencer's own current. With the flow's gate netlist added on VDD and clocked by CLKSEQ (revision 3d36997), its twelve flip-flops and its clock tree drew 17.7 uA at fast_hot in the ready state, where nothing changes, and the efficiency fell from 20.25% to 19.82%, under its 20% row (steady bench at fast_hot, extracted pair). The sequencer now stops its flops' clock in the ready state through the kit's integrated clock gate, which the asynchronous clears of PGOOD and EN reopen (revision c1428c6). A first clock gate, a latch and an AND written in the RTL, went through the stock flow only and was never committed: clock-tree synthesis balanced the ungated latch against the gated flops and put five clkbuf_8 on the free-running root, more clock load than the gate saved. The kit's cell holds its latch inside, so the root drives that one cell alone. The gates then draw 0.47 uA there and the efficiency is 20.23% at fast_hot (same bench). The gates cost the steady deck about four times its CPU time (388 s without them and 1642 s with them at fast_hot, one run each on this machine, for the same 53,900 time points), because ngspice evaluates their 674 transistors at every step (for 0.6 us of the deck the matrix load took 301 s with them and 74 s without, for the same number of iterations).

## Benches started at their operating point

**Load step before VOUT had settled.** The loadstep bench woke the macro from zero and stepped the load at 2.5 us, while VOUT was still falling from the wake-up (3.307 V at tt, against 3.3016 V settled), so the undershoot read about 5 mV high. The bench now starts near its operating point and steps at 2.2 us, and its script fails when the mean of VOUT over the 10 clock periods before the step differs by more than 1 mV from the 10 periods before them.

**Amplifier output held at a fixed guess.** The first starting point held the main amplifier's output at a fixed offset from VPMP in the operating point. The offset that the loop settles to is +0.06 V at tt, -0.09 V at slow_cold and +0.19 V at fast_hot, because it is the difference of the level shift's and the follower's low-threshold gate voltages. From 0.13 V above, VPMP started high and VOUT rose to 3.60 V at slow_cold with no load, where only the divider pulls it back, and it was still 40 mV high 1.3 us later. From 0.18 V below, VOUT fell to 3.00 V at tt and was still 20 mV low 1.4 us later, because the amplifier slews its 8 pF at about 0.3 V/us (trials of the vout bench, extracted pair). The benches now hold PGOOD low in the operating point, so the start-up amplifier sets VPMP near its value at 100 uA and the amplifier's output follows from the devices of the corner. It then starts within 8 mV of its value at 100 uA at tt and fast_hot, and 47 mV under it at slow_cold.

**Comparator input held under its trip.** Holding the comparator's filtered input 20 mV under VREF, to keep PGOOD low in the operating point, worked at tt and fast_hot. At slow_cold the rising trip sits about 30 mV under VREF, so PGOOD was high in the operating point, the main amplifier ran open loop there, its output started at 1.52 V and VOUT reached 4.39 V. The benches now hold PGOOD itself, which does not depend on the trip.

**Windows read before the tail had gone.** The first windows of the vout and steady benches ended 1.5 and 1.8 us after the start, and their scripts failed them (14.8 mV and 2.7 mV of drift between the last two sets of 10 clock periods at tt). After a disturbance VOUT settles its last few millivolts with the divider's time constant (Regulator and comparator, above), about 0.5 us at slow_cold, and the windows now end about 2 us after the start or the load step.

**Co-simulated sequencer in the benches that start at their operating point.** The vout bench at tt took about 360 s, four times the time points that its circuit needs. For 0.6 us of that deck at tt ngspice took 12890 time points and 43 s with the sequencer co-simulated, and 3072 points and 11 s with the sequencer's outputs held by sources. The cost is the analog-to-digital bridge, not Icarus: a lone bridge on CLKSEQ driving nothing took 13238 points, and with it the step stayed between 20 and 55 ps through the whole clock period. With EN high from the start, the sequencer leaves START within a few clocks and its DISCHARGE and DRIVE_EN then stay constant, so the vout, steady, loadstep and stab benches now hold them, and READY, through the sequencer's output cells. The wake, clock-stop, parasitic and model benches, whose figures depend on the sequence, still co-simulate it.

**Steps between the clock edges.** Without the bridge, ngspice takes steps of up to 2 ns between clock edges. The figures below are from the same benches with the sequencer co-simulated, which kept the step near 50 ps, and with it held (extracted pair, 1 MOhm divider).

| Figure | Co-simulated | Held, ngspice's own steps | Held, 100 ps limit | Held, 50 ps limit |
|---|---|---|---|---|
| VOUT at 100 uA, no load (tt, 1.62 V) | 3.2932, 3.2973 V | 3.2933, 3.2972 V | | |
| undershoot (tt) | 85.00 mV | 85.10 mV | | |
| undershoot (slow_cold) | 113.97 mV | 116.10 mV | 113.92 mV | |
| ripple, efficiency (tt) | 2.597 mV, 22.554% | 3.761 mV, 22.36% | 2.511 mV, 22.624% | |
| efficiency (fast_hot) | 19.386% | | 19.249% | 19.413% |
| phase margin at 100 uA, no load (tt) | 72.4, 73.7 deg | 76.4, 24.8 deg | 71.0, 68.3 deg | 71.2, 74.4 deg |

The means of the vout bench do not depend on the step, so it keeps ngspice's own. The loadstep deck limits the step to 100 ps, and the steady and stab decks to 50 ps. At 100 ps the stab deck's loop gain at 400 kHz and no load read 5.7 against 1.5 at 50 ps, and a run at 25 ps gave phase margins of 72.0 and 74.8 degrees, within a degree of the run at 50 ps.

**Co-simulated sequencers in the parasitic decks.** Each parasitic deck woke two macros with two sequencers co-simulated in one Icarus run, and cost about 9 minutes of wall time for the pair of decks at slow_cold, for the same reason. With EN rising once, the sequencer releases DISCHARGE on the third clock edge after EN and raises DRIVE_EN on the fifth, whatever PGOOD does, so the decks now drive those two outputs at those times through the sequencer's output cells and limit the step to 100 ps. At slow_cold and 85 C the figures moved from 3.2641 to 3.2640 V (VOUT, local ties), 0.006 to -0.011 mV and -0.407 to -0.410 mV (shift, local and output ties) and 572.8 to 576.9 uA and 224.0 to 224.7 uA (PNP peak), and the pair of decks took 536 s of CPU time (parasitic bench, extracted pair).

**Sequencer's gates in the steady deck.** With the gates' 674 transistors in the steady deck (revision 3d36997), its three runs took 6057 CPU seconds in the CI run of revision 0838ba7, which took 119.8 minutes on a machine that ran every bench at about twice the CPU time of the run before, and the CI run of revision ba7d972, which differs from it only in documents and comments, went over its two hours. The gates now run in a deck of their own after the macro's, on piecewise-linear copies of the CLKSEQ and PGOOD that the macro's deck recorded (within 2 mV), with ngspice's own steps, and the kit clock gate and input buffer that take those nets into the gates stay in the macro's deck as their load (revision e87d1af). At fast_hot the efficiency came out at 20.235% with the gates drawing 0.436 uA, against 20.234% and 0.467 uA with the gates in the macro's deck, and the two decks took 813 CPU seconds (steady bench, extracted pair), where the deck with the gates in it had taken 1642 in a run outside CI on the day of revision 0838ba7.

**EN high for exactly the least time.** The first shortened wake deck held EN high from 100 ns to 3.6 us, exactly the 3.5 us that the wake-up measurement needs, and the model bench at tt stopped because the two crossings of VDD/2 lay a few picoseconds closer than that. EN now falls at 3.65 us and the run ends at 4.35 us.

**Vout windows at slow_cold.** With the sequencer held and ngspice's own steps, the vout bench's two windows at slow_cold (load step at 1.8 us, end at 4.0 us) moved by 2.66 mV from the 10 periods before each, against the 3 mV that its script allows, and later windows of some mismatch samples wandered by over 3 mV at every corner. With the step limited to 100 ps the traces are smooth. In a run of all 31 vout runs with the step at 2.4 us and the end at 5.0 us, the means over 10 periods ending 2.2 us after the start and 2.2 us after the step moved by at most 1.24 and 1.60 mV (slow_cold), so the bench stepped at 2.2 us and ended at 4.45 us. In the CI run of revision 0838ba7 the means over the 10 periods to 1.8 us moved by at most 1.56 mV (slow_cold), as much as those to 2.2 us (1.57 mV), so the bench now steps at 1.8 us and ends at 4.05 us (revision 5e7ae90). A trial of ngspice's own steps on an uncommitted copy of that deck failed three of the ten samples at slow_cold, whose means at 1.8 us moved by 3.4 to 5.9 mV.

## CI time

**A landing run over its two hours.** The CI run of revision 5e7ae90 took 110.8 minutes on this machine, and its landing run went over 120 minutes. Four changes followed, none of them to the circuit's function.

**Decoupling bank as 52 instances.** The regulator's VPMP decoupling was 52 instances of the same 100 by 10 um nfet, so ngspice evaluated its model 52 times at every iteration. It is now one instance with `m=52`, and `mult=52` gives the bank the mismatch of its whole area (revision 3da98f4). In 0.2 us of the vout deck at tt without mismatch, run by hand from a run folder of the CI run of revision 5e7ae90, VOUT agreed within 1.1 uV at every time point over the same 9455 iterations, the circuit fell from 2204 to 1949 equations, and the transient took 11.1 s against 13.4 to 13.7 s. The mismatch draws of every device after the bank change with it, so each mismatch sample is a new one.

**The stab deck stepped between its loads.** The stab deck read its 100 uA window from 2.0 us, stepped the load at 4.5 us and read its no-load window from 6.5 us, so each of its three runs was the longest of the spec group and, started late by the rows' order, set its end. The deck now runs at one load, to 4.52 us, and the bench runs it at 100 uA and at no load side by side, each in a folder of its own and from its own operating point (revision af17fcb). At tt it gave 70.90 degrees at 100 uA, as before, and 74.60 against 74.44 degrees at no load, where VOUT drifted 0.495 mV across the window (stab bench, extracted pair).

**Vout deck at 100 ps.** With the step limited to 150 ps (revision 86a5cd8) the means of three mismatch samples (tt 1, slow_cold 5 and fast_hot 4, run by hand from run folders of the CI run of revision 5e7ae90 with the bank as one instance) moved by -0.28, -0.24 and -0.13 mV at 100 uA and by +0.52, +0.38 and +0.02 mV at no load against 100 ps, the largest drift between the last two sets of 10 periods was 1.26 mV, and ngspice took 149,000 to 157,000 iterations against 184,000 to 191,000.

**Faults in two rounds.** signoff gives each of the macro's three planted faults an equal share of its cores, two of eight, so the slew-boost fault's three wake-up runs took two rounds (5558 to 6646 s into the CI run of revision 5e7ae90). The Makefile now gives the macro's sign-off one core more than the machine has, three for each fault (revision 1b0580d).

**More runs than cores.** The CI run of revision 86a5cd8 took 99.1 minutes, against 110.8 for revision 5e7ae90, but its processes used 43187 s of user CPU time against 44588, although by hand the bank as one instance had cut a run's transient time by 17 to 19%, and the vout deck's 150 ps limit its iterations by a further 18%. The steady bench's gate deck at tt, which none of them touch, took 230 CPU seconds alone on this machine after the run, against 311 in the run and 256 in the run of revision 5e7ae90, and three vout decks at 150 ps run by hand, three at a time, took 245 to 260 s of transient analysis against 367 to 468 CPU seconds in CI. signoff counts a command bench as one run, so with the stab decks now side by side, the model bench's three decks and the parasitic bench's two, up to 18 ngspice runs shared the 8 cores, and the wake-up runs each add an Icarus process. Copies of 0.3 us of the vout deck run side by side on this machine took 38.2 CPU seconds alone, 37.6 with 8 at once, 41.6 with 12 and 44.7 with 16, so runs beyond the 8 cores cost 9 to 17% more each. Holding the number of ngspice runs at the number of cores is the next step for CI time; it has not been tried.

**Trials for the vout deck, not adopted** (uncommitted copies of run folders of the CI run of revision 5e7ae90, bank as one instance, 100 ps):
- No load first and then 100 uA. At slow_cold the no-load mean settled 0.7 us after the start, but at tt it still fell by 0.5 mV every 100 ns at 1.8 us, and 1.5 us after the step up it still rose by 1.4 mV every 100 ns. The run would need about as long.
- The load ramped down over 0.6 or 1 us in place of 10 ns. VPMP can fall only as fast as the pump draws on it at light load, so VOUT still overshot, and at 3.8 us the no-load means at slow_cold were 3.3036 and 3.3053 V against 3.3010 V with the step, the second still moving 4.3 mV.
- The start-up amplifier's target node held in the operating point at VPMP's value for the starting load (1.158 V at 100 uA, 1.125 V at no load). VOUT's mean over 200 ns still dipped to 3.16 V at slow_cold 0.4 us after the start.
- A pulse source's corners, to limit the step only after the start. ngspice did not hold its step to them: the run took 16,000 points against 44,600, and the windows at tt failed with 4.9 and 7.4 mV of drift.

The analog-to-digital bridge alone, on the bench's ideal clock source in the vout deck, took 4124 time points for 0.3 us against 1187 without it, but in a deck of the clock source and one RC only 1464 against 1176, whatever its thresholds and delays. Its cost grows with the circuit around it, so the wake-up decks keep their steps near 50 ps.
