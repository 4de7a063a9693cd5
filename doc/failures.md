# Design failures

Each note gives what failed, its cause and the fix. Figures are from schematic simulations with the well parasitics in place.

## Pump

**Switch width against plate current.** The first unit cell used 60 um switches. Rout was 896 Ohm at tt, but the plate and junction current from VPMP reached 218 uA at fast_hot, mostly from the switch junctions and gate capacitance on the pumped nodes. Both switches were trimmed to 50 um, which keeps Rout at 1.03 to 1.08 kOhm at slow_cold and brings that current to 191 uA (`make sizing`).

**No n-well junction model.** The kit's combined library has no n-well to substrate diode, so a plain n-well could not use a kit subcircuit. `nwell_par` carries a copy of the kit's older ps2nw card at its typical values. Deep n-wells use the kit's ps2dn subcircuit.

## Clock generator

**Shutdown current of the clock gate.** Shutdown current first read 77 nA. About 45 nA was averaging error at default tolerances. The other 23 nA was real, because the NOR gate had its CLK PMOS at the rail side and the node below it was recharged from VDD every cycle. The series PMOS devices were swapped, which gives 8.7 nA.

**Corner spread of the quarter-period delay.** The first delay line sensed each slow fall at VDD/2, so the delay ran from 4.45 to 7.02 ns. A low-threshold sense inverter makes the slow fall track the RC product rather than VDD, which gives 4.4 to 6.7 ns.

**Gate-clock non-overlap.** With a two-inverter hold-off the non-overlap before a flying clock falls was 0.45 ns. Three long-channel inverters raise it to 1.03 ns at tt.

**Gate keeper at low VPMP.** At low VPMP the keeper of the gate clock overpowered the 1 um NMOS that senses the flying clock, so the gate clock never fell. The sensing NMOS was widened to 4 um and the keeper lengthened to 2 um.

**Flying-clock drivers sized for the wrong load.** The flying-clock drivers were first sized for 1.5 ns edges into 24 pF to ground, with a final stage of 140 and 560 um. In the macro the flying capacitor's far plate moves with the driven one, so the driver sees far less, but the taper chain's own gate charge cost 314 uA from VPMP. Efficiency at tt was 18.4% in the steady bench. The chain was cut to a quarter of that width.

**Drivers at low VPMP.** At VPMP = 0.8 V a thin-oxide PMOS cannot pull the flying clock up, so the pump does not run until VPMP reaches about 0.9 V at tt. This is still open and sets how early the pump can start during wake-up.

## Regulator and comparator

**Boost that drove VOUT to 4 V.** The first tail boost shorted the OTA's degeneration resistors to reach the whole 20 uA tail. VPMP then slewed at 2.7 V/us, but the OTA stayed saturated until PGOOD rose. Because VOUT lags VPMP by Rout times the output capacitance and the clock start, VPMP overshot to 1.45 V and VOUT reached 4.08 V. The degeneration is now kept during the boost, so the OTA goes linear before the target.

**Feed-forward capacitor and PGOOD.** With a 1.57 pF feed-forward capacitor across the upper divider string, the VOUT ramp coupled onto FBD and PGT, so PGOOD rose at VOUT = 2.17 V and the loop stalled the ramp. The capacitor was cut to 0.8 pF (zero near 950 kHz), which still keeps 60 degrees of margin at tt.

**OTA mirror at slow_cold.** At ss and -40 C the 2/1 PMOS mirror needed about 1.24 V of source-gate voltage, so the input device had no drain-source voltage left, the OTA output railed low and VOUT went to 4.6 V. The mirror was widened to 16/1 so that it runs in weak inversion.

## Integration

**Sequencer reset at power-up.** The sequencer's flip-flops are reset by an EN edge in the RTL. In the first wake run EN was low from time zero, so no edge reached Icarus and the state stayed unknown until the first clock. The testbench now gives the co-simulated RTL one EN edge 1 ns after start, as the level of EN does in silicon. The macro's own EN is not touched.

**Wake-up at tt.** The first whole-macro run woke in 2.02 us. VPMP dipped to -0.1 V when the clocks started, rose at about 1.5 V/us and VOUT then overshot to 3.42 V after PGOOD ended the boost.
