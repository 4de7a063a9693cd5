# Design failures

Each note gives what failed, its cause and the fix. Figures are from schematic simulations with the well parasitics in place, either from the block testbenches in `benches/blocks/` or, where a note speaks of the macro, from the benches of `signoff/hemp.toml` (wake, vout, steady, loadstep) at the corner it names.

## Pump

**Switch width against plate current.** The first unit cell used 60 um switches. Rout was 896 Ohm at tt, but the plate and junction current from VPMP reached 218 uA at fast_hot, mostly from the switch junctions and gate capacitance on the pumped nodes. Both switches were trimmed to 50 um, which keeps Rout at 1.03 to 1.08 kOhm at slow_cold and brings that current to 191 uA (`make sizing`).

**No n-well junction model.** The kit's combined library has no n-well to substrate diode, so a plain n-well could not use a kit subcircuit. `nwell_par` carries a copy of the kit's older ps2nw card at its typical values. Deep n-wells use the kit's ps2dn subcircuit.

## Clock generator

**Shutdown current of the clock gate.** Shutdown current first read 77 nA. About 45 nA was averaging error at default tolerances. The other 23 nA was real, because the NOR gate had its CLK PMOS at the rail side and the node below it was recharged from VDD every cycle. The series PMOS devices were swapped, which gives 8.7 nA.

**Corner spread of the quarter-period delay.** The first delay line sensed each slow fall at VDD/2, so the delay ran from 4.45 to 7.02 ns. A low-threshold sense inverter makes the slow fall track the RC product rather than VDD, which gives 4.4 to 6.7 ns.

**Gate-clock non-overlap.** With a two-inverter hold-off the non-overlap before a flying clock falls was 0.45 ns. Three long-channel inverters raise it to 1.03 ns at tt.

**Gate keeper at low VPMP.** At low VPMP the keeper of the gate clock overpowered the 1 um NMOS that senses the flying clock, so the gate clock never fell. The sensing NMOS was widened to 4 um and the keeper lengthened to 2 um.

**Flying-clock drivers sized for the wrong load.** The flying-clock drivers were first sized for 1.5 ns edges into 24 pF to ground, with a final stage of 140 and 560 um. In the macro the flying capacitor's far plate moves with the driven one, so the driver sees far less, but the taper chain's own gate charge cost 314 uA from VPMP. Efficiency at tt was 18.4% in the steady bench. The chain was cut to a quarter of that width.

**Drivers at low VPMP.** The flying clocks first swing fully at VPMP = 0.80 V at tt and 0.98 V at slow_cold. Low-threshold PMOS devices in the chain moved that to 0.88 V at slow_cold but brought PGOOD only 9 ns earlier, because the thick NMOS switches get no more than VPMP of gate drive anyway, and their leakage took fast_hot efficiency from 21.4% to about 20%. The standard-threshold chain was kept.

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

## Integration

**Sequencer reset at power-up.** The sequencer's flip-flops are reset by an EN edge in the RTL. In the first wake run EN was low from time zero, so no edge reached Icarus and the state stayed unknown until the first clock. The testbench now gives the co-simulated RTL one EN edge 1 ns after start, as the level of EN does in silicon. The macro's own EN is not touched.

**Wake-up at tt.** The first whole-macro run woke in 2.02 us. VPMP dipped to -0.1 V before the clocks started, rose at about 1.5 V/us and VOUT then overshot to 3.42 V after PGOOD ended the boost. The regulator notes below give the causes and fixes. The same deck now wakes in 0.95 us at tt.

**Four sequencers in one run.** The parasitic bench holds four macros, and ngspice's Icarus bridge runs a single simulator in a process, so the second sequencer instance saw no ports. The bench now co-simulates one module that holds four sequencers.
