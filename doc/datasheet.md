# HEMP datasheet

HEMP is a 3.3 V gate-bias charge pump for the RF antenna switch of a SKY130 sub-GHz transceiver, delivered as a hard macro. It runs from one 1.62 to 1.98 V supply, holds VOUT at 3.3 V within 3% into a 100 uA, 20 pF load, and wakes from EN to within 2% of its final output in under 2 us, so you can power it down between radio bursts. Disabled, it draws well under 1 uA and holds its output at ground.

A linear regulator sets VPMP, the supply of two interleaved cross-coupled two-stage pump cells, so that a resistor divider on VOUT sits at VREF. A power-good comparator watches the same divider, and a wake-up sequencer releases the output discharge, starts the pump clocks and raises READY once power-good has held for 16 clocks. Every PMOS switch of the pump carries its vertical PNPs, well resistance and well capacitance in every simulation behind this sheet, and the unit-cell pair is simulated as extracted from its layout.

## Block diagram

```
 VDD --> regulator: 5T OTA --> level shift --> folded flipped voltage follower --> 1:80 pass --> VPMP --+--> flying-clock drivers
  VREF --^    ^ FBD              start-up amplifier (PGOOD low), slew boost                             +--> pump pair (2 cells x 2 stages)
              |                                                                                                    |
           divider (44 x res_high_po, feed-forward MIM) <--------------------------------------------------- VOUT --> 40 pF reservoir,
              | PGT                                                                                                 discharge switch
           power-good comparator (500 ns filter, hysteresis) --> PGOOD --> sequencer --> DISCHARGE, DRIVE_EN, READY
 CLK --> clock generator: EN and DRIVE_EN gates, phase generation, 5 ns delay for cell B
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | the only supply |
| VSS | supply | 0 V | ground and substrate |
| CLK | in | VDD logic, 50 MHz | pump and sequencer clock, may keep running while EN is low |
| EN | in | VDD logic | enable, asynchronous, active high |
| VREF | in | 1.2 V | sets VOUT at 2.75 VREF, gate load only apart from about 1 uA during start-up |
| VOUT | out | 3.3 V | gate-bias output, 0 to 100 uA |
| READY | out | VDD logic | high while VOUT is regulated, valid only while VDD is within its operating range |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| CLK frequency | | 50 | | MHz |
| CLK and EN edges | | 0.1 | | ns |
| VREF | | 1.2 | | V |
| VREF source resistance | | | 2 | kOhm |
| Load current | 0 | | 100 | uA |
| Load capacitance | | 20 | | pF |

The corners behind every figure are tt (typical devices, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Results

The figures below come from `signoff run signoff/hemp.toml`, run by `.ci/run` on a clean clone of revision 86a5cd8. The source column says what was simulated. "Extracted pair" means the whole macro at transistor level with the unit-cell pair extracted from its layout (Magic, wiring capacitance), the other blocks as their schematics with estimated wire loads and the well parasitics in place. The sequencer is co-simulated in Icarus in the wake-up, clock-stop and model benches, and held in its pump state in the benches that start at their operating point. The steady bench also runs the sequencer's gate netlist from the flow on VDD, in a deck of its own on a replay of the macro's CLKSEQ and PGOOD, so the efficiency and supply power count its current. Bold marks a missed row.

| Figure | Limit | tt | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| enable, regulation, READY, disable and discharge | works | yes | yes | yes | extracted pair | wake |
| wake-up, EN to VOUT within 2%, 100 uA | at most 2 us | 0.90 us | 1.56 us | 0.74 us | extracted pair | wake |
| EN to READY, 100 uA | at most 2 us | 1.56 us | 1.96 us | 1.46 us | extracted pair | wake |
| VOUT's error from its final value as READY rises | printed, goal within 1% | -0.44% | -1.42% | +0.31% | extracted pair | wake |
| PGOOD falling to READY falling, CLK stopped | at most 100 ns | 0.38 ns | 0.68 ns | 0.26 ns | extracted pair | clockstop |
| VOUT at no load, 10 mismatch samples | 3.201 to 3.399 V | 3.291 to 3.307 V | 3.285 to 3.301 V | 3.297 to 3.313 V | extracted pair | vout |
| VOUT at 100 uA, 10 mismatch samples | 3.201 to 3.399 V | 3.288 to 3.304 V | 3.277 to 3.293 V | 3.296 to 3.312 V | extracted pair | vout |
| VOUT at 100 uA at ff, 1.62 V, 85 C | 3.201 to 3.399 V | | | 3.293 V | extracted pair | vout |
| ripple at 100 uA, peak to peak | at most 50 mV | 2.3 mV | 3.9 mV | 2.7 mV | extracted pair | steady |
| efficiency at 100 uA, the sequencer's gates counted | at least 20% | 23.46% | 26.49% | 20.24% | extracted pair, sequencer from the flow's netlist | steady |
| the sequencer's supply current in the ready state | printed | 0.34 uA | 0.30 uA | 0.44 uA | sequencer from the flow's netlist | steady |
| supply power at 100 uA | at most 1.8 mW at tt | 1.41 mW | | | extracted pair | steady |
| undershoot on a 10 to 100 uA step | at most 120 mV | 86 mV | 116 mV | 77 mV | extracted pair | loadstep |
| settling to 1% after the step | at most 2 us | 0.52 us | 0.76 us | 0.40 us | extracted pair | loadstep |
| ringing, last 1 us of 5 us after the step | at most 10 mV | 0.03 mV | 0.05 mV | 0.01 mV | extracted pair | loadstep |
| phase margin of the regulation loop | at least 45 deg | 70.9 deg | 61.2 deg | 72.8 deg | extracted pair | stab |
| shutdown current at 85 C, sequencer gates included | at most 1 uA | 0.021 uA | 0.009 uA | 0.049 uA | extracted pair, sequencer from the flow's netlist | shutdown |
| power-good hysteresis at VOUT | at least 50 mV | 132.9 mV | 112.7 mV | 152.0 mV | schematic comparator with the regulator's bias | model |
| model wake-up against the transistors | at most 15% | 0.1% | 10.5% | 5.0% | model and extracted pair | model |
| VOUT shift from the well parasitics at 85 C, local and output ties | printed | 0.068 and 0.019 mV | 0.038 and -0.36 mV | 0.063 and 0.070 mV | extracted pair | parasitic |
| peak PNP collector current during wake-up at 85 C, local and output ties | printed | 1063 and 438 uA | 748 and 227 uA | 1244 and 1313 uA | extracted pair | parasitic |

The ripple is a transient figure. ngspice's devices make no noise in a transient, and no noise estimate is given here. The shutdown figure at tt is mostly the averaging error of the simulation, since the sequencer's gates leak about 1 nA there.

The sequencer and its flow have no corner:

| Figure | Limit | Result | Source | Bench |
|---|---|---|---|---|
| failed checks of the sequencer testbench, around the model | 0 | 0 of 354 | RTL and model, Icarus | seq |
| unknown outputs after power-up while EN stays low | 0 | 0 | RTL, Icarus | seqreset |
| detailed-routing violations on sky130hd | 0 | 0 | stock OpenROAD flow | flow |
| worst setup or hold slack, 5% derate, slow and fast Liberty | at least 0 ns | 0.69 and 0.204 ns | stock OpenROAD flow | flow |

## Timing

The sequencer runs on CLK gated by EN, so no clock toggles inside the macro while EN is low. In the ready state it stops its own flops' clock through the kit's integrated clock gate, because nothing changes there until PGOOD or EN falls, and both reopen the gate through their asynchronous clears. EN passes a two-flop synchroniser, so the times below after EN rises depend on the phase of CLK and are given in its cycles.

| Event | Time | Source |
|---|---|---|
| EN rises to DISCHARGE low | third CLK edge, 33 to 50 ns | sequencer testbench, EN at six clock phases |
| EN rises to DRIVE_EN high, pump clocks start | fifth CLK edge, about 80 ns | sequencer testbench, wake bench at tt |
| EN rises to VOUT within 2% of final | 0.90, 1.56 and 0.74 us at tt, slow_cold and fast_hot | wake bench, extracted pair |
| VOUT crosses the rising trip to PGOOD high | about 0.5 us, set by the comparator's filter (time constant 480 to 593 ns over corners) | model bench, schematic comparator |
| PGOOD high to READY high | 18 CLK edges (16 clocks of PGOOD and the synchroniser) | sequencer testbench |
| EN rises to READY high | 1.56, 1.96 and 1.46 us at tt, slow_cold and fast_hot | wake bench, extracted pair |
| PGOOD low to READY low | a gate delay, whether CLK runs or not (0.38, 0.68 and 0.26 ns at tt, slow_cold and fast_hot with CLK stopped) | sequencer testbench, clock-stop bench, extracted pair |
| EN falls to DISCHARGE high, DRIVE_EN and READY low | one gate delay | sequencer RTL, outputs gated by EN |
| EN falls to VOUT under 0.1 V | under 1 us | wake bench, extracted pair |

VOUT has not quite reached its final value when READY rises. Averaged over the clock period before READY, it is 0.44% low at tt, 1.42% low at slow_cold and 0.31% high at fast_hot (wake bench, extracted pair, CI run of revision 86a5cd8). Each lies inside the 2% band of the wake-up figure, and the slow_cold one is outside the 1% that the design aims for, because VOUT sags after the regulator's hand-over there and then creeps up with the divider's time constant.

The rising trip of power-good sits at 3.10 V, and the falling trip 121 to 157 mV lower at every corner and crossing of the block testbenches (pgcomp_trip, schematic comparator, and 133, 113 and 152 mV at tt, slow_cold and fast_hot in the model bench). A drop of VOUT under the falling trip while READY is high clears READY, and READY rises again once power-good has held for another 16 clocks. READY is cleared by the level of PGOOD, not by a clock edge, so it also falls if CLK stops while EN is high. The pump then stops, VOUT falls, and PGOOD falls 0.58 to 0.62 us after the clock stops at 100 uA (clock-stop bench, every corner). Once CLK returns and PGOOD is high again, READY rises 17 clocks later (sequencer testbench). Wait for READY before you drive the antenna switch, and treat a falling READY as a lost bias.

![Wake-up](plot_wake.png)

## Clock generator

The clock generator takes CLK, gated by EN and by the sequencer's DRIVE_EN, and makes two phases for each pump cell, cell B 5 ns after cell A. Each phase has a flying clock (FLY, FLYN) that swings from ground to VPMP and drives the bottom plates of the flying capacitors, and a boosted gate clock (GATE, GATEN) that swings from ground to VDD and drives the boost capacitors of the PMOS switches. The flying drivers run from VPMP, with a final stage of 140 and 35 um behind two middle stages at half the usual taper, and the gate-clock drivers from VDD, with a final stage of 6 and 2 um sized for the 0.5 pF of their gate nets. Both were cut down for the efficiency at fast_hot, because their gate charge is drawn every cycle. The gate clock of a phase rises, and turns its PMOS switches off, before its flying clock moves, and it falls only once the other flying clock has passed the NMOS threshold, so both PMOS switches of a stage are off across every flying edge. CLKSEQ, the sequencer's clock, follows CLK by about 0.2 ns.

| Figure | tt | slow_cold | fast_hot | ff, 1.62 V, 85 C | ss, 1.62 V, 85 C |
|---|---|---|---|---|---|
| dead time at each edge, both gate clocks above VDD/2 | 2.31 and 2.26 ns | 4.66 and 4.60 ns | 1.66 and 1.62 ns | 1.77 and 1.71 ns | 2.66 and 2.59 ns |
| flying clock rise and fall, 10 to 90% | 1.55 and 1.29 ns | 4.07 and 1.53 ns | 1.00 and 1.20 ns | 1.00 and 1.20 ns | 1.48 and 1.51 ns |
| crossing of FLY and FLYN, share of VPMP | 0.51 and 0.52 | 0.41 and 0.42 | 0.56 and 0.58 | 0.55 and 0.57 | 0.52 and 0.54 |
| time with a gate clock low while its flying clock is low | 0 | 0 | 0 | 0 | 0 |

These come from `make block BENCH=tb_clkgen` at each corner (schematic clock generator at a held VPMP of 1.15 V, 6 pF on each flying clock and 0.5 pF on each gate clock), run on revision 72ed122. Every one of the eight corners of the block testbenches gives no overlap.

The flying clocks have no charge-recycling equaliser in this revision, and the gate clocks have none by design, because joining GATE and GATEN would turn the boosted switches on. Three flying-clock equalisers were built and measured, each joining FLY and FLYN inside the gate non-overlap. The last one, enabled only above the supply detector's trip and with READY, met the efficiency row in the macro (21.38% at fast_hot), but VOUT jumped 14 to 24 mV each time it switched on or off, and its devices tripled the simulation time of every macro bench, so it was taken out again (Design failures, Layout of the cell pair). The clock generator keeps its HIGH and READY inputs for the next one and ignores them today.

## Supply detector

The supply detector compares a tap of a res_high_po divider on VDD with VREF and raises HIGH while VDD is above its rising trip. A switch in the divider adds hysteresis that follows the resistor ratio. The detector is powered only while EN is high, and HIGH stays low from EN rising until the divider and the comparator's bias have settled. No block uses HIGH in this revision. It is placed for the flying equaliser and a later gain-hopping mode, both of which may run only at a high supply.

| Figure | tt | slow_cold | fast_hot | worst of eight corners |
|---|---|---|---|---|
| rising trip | 1.864 V | 1.864 V | 1.864 V | 1.862 to 1.865 V |
| falling trip | 1.831 V | 1.831 V | 1.832 V | 1.830 to 1.833 V |
| hysteresis at VDD | 32.4 mV | 32.6 mV | 32.1 mV | at least 32.1 mV |
| supply current with EN high, VDD 1.78 and 1.95 V | 0.94 and 1.03 uA | 0.86 and 0.93 uA | 1.06 and 1.17 uA | at most 1.24 uA |
| supply current with EN low, at the corner's supply | 0.06 nA | 0.05 nA | 0.14 nA | at most 0.14 nA |
| EN rising to HIGH valid, VDD at 1.95 V | 475 ns | 549 ns | 407 ns | at most 549 ns |

These come from `make block BENCH=vdet_trip` at each corner of the block testbenches (schematic detector, VREF through 2 kOhm, VDD ramped at 1 mV/us near the trips). Over 50 fixed-seed mismatch samples (`make block BENCH=vdet_match`) the rising trip has a sigma of 3.9 to 4.3 mV and stays within 1.853 and 1.874 V at every corner, and the hysteresis stays above 31.7 mV. Just above the trip HIGH takes longer to settle after EN, up to about 0.9 us, because the divider must settle with little overdrive.

## Integration

**Supply.** VDD feeds the regulator, the clock drivers and the sequencer. At 100 uA the macro draws about 0.78 mA at tt (1.41 mW, steady bench, CI run of revision 86a5cd8), of which the sequencer draws 0.34 uA with its flops' clock stopped in the ready state (0.44 uA at fast_hot). Its clock runs while EN is high and READY is low, and with its clock running it drew 17.7 uA at fast_hot (steady bench on revision 3d36997, extracted pair, before the clock gate). During a wake-up the model's supply current peaks near 2.3 mA for a few hundred nanoseconds while VOUT charges. Decouple VDD close to the macro.

**VREF.** VREF drives gates only, apart from the start-up tap, which draws about 1 uA while PGOOD is low. VOUT is 2.75 VREF, untrimmed, so any error of VREF appears 2.75 times at VOUT.

**CLK.** A 50 MHz clock with fast edges is needed whenever EN is high. It can keep running while EN is low, because the clock generator gates it with EN at its first gate.

**EN and READY.** Raise EN and wait for READY before you rely on VOUT. Dropping EN at any time closes the discharge switch, which takes VOUT below 0.1 V within 1 us.

READY is valid only while VDD is within its operating range. If EN is high while VDD ramps up, READY can pulse high with VOUT at ground before VDD reaches that range. Hold EN low until VDD is within range, or ignore READY until then.

**Loading.** VOUT is rated for 0 to 100 uA with 20 pF beside the macro's own 40 pF reservoir.

**Well ties and substrate.** The pump's PMOS n-wells are tied at each stage output and its NMOS switches sit in isolated p-wells over deep n-well, each tied to its stage input. During wake-up the vertical PNPs of the PMOS switches carry up to about 1.24 mA into the substrate with these ties, and 1.31 mA with every n-well on VOUT (parasitic bench, 85 C, CI run of revision 86a5cd8), so place substrate taps around the macro and keep sensitive receive circuits off its substrate.

## Model

`model/hemp_model.sv` is a real-number SystemVerilog model of the macro for system simulation. It runs in Icarus and instantiates the sequencer's RTL, so once the RTL has been cleared its wake-up follows the same sequence as the silicon.

The RTL is cleared only by an edge of EN, whereas the gates are cleared by its level. Give EN an edge at the start of a simulation (for example from X to 0). Otherwise DISCHARGE, DRIVE_EN and READY are unknown from the first rise of EN to the first clock edge.

| Part | Equation |
|---|---|
| regulator | after DRIVE_EN and a delay, VPMP moves toward the level that holds VOUT at its set point, at most at the slew rate, with a first-order time constant |
| pump | VOUT is fed by K VPMP behind ROUT into COUT, with no reverse current |
| divider | VOUT set point VREF x 44/16, divider current VOUT / 1 MOhm |
| power-good | PGT = VOUT x 17/44 through a first-order filter, against a rising and a falling trip |
| supply current | bias (start-up amplifier on or off) plus clock drivers plus the pump's VPMP draw, an offset and a gain on its output current; the sequencer's own current is left out |

The model bench (`signoff sim signoff/hemp.toml model --corner CORNER`) takes every parameter from block simulations at the same corner: the pump pair clocked by the transistor clock generator at a held VPMP and two loads gives K, ROUT and the supply currents, the output node with the clocks held gives COUT, the comparator with its bias gives the trip points and filter, and the regulator's VPMP step on its pump load gives the delay, slew and time constant, fitted so that the model's pump follows VOUT of that step. It then runs the transistor wake-up and the model, and prints both wake-up times and their difference. Two values are not taken from block runs, and neither bears on the wake-up: the divider's 1 MOhm is its schematic value, and the discharge switch is a 2 kOhm default, so the model's discharge after EN falls is only indicative.

The parameters and the agreement in the CI run named under Results:

| Parameter | tt | slow_cold | fast_hot | Block run |
|---|---|---|---|---|
| K, open-circuit gain on VPMP | 2.967 | 2.970 | 2.944 | pump pair at a held VPMP, 10 and 100 uA |
| ROUT | 1.52 kOhm | 2.04 kOhm | 1.45 kOhm | same |
| VPMP current at no load, and its gain on the output current | 302 uA, 2.81 | 313 uA, 2.85 | 351 uA, 2.82 | same |
| clock drivers' VDD current | 132 uA | 111 uA | 152 uA | same |
| COUT | 61.6 pF | 66.5 pF | 56.9 pF | output node, clocks held, 1 MHz |
| regulator delay from DRIVE_EN | 32 ns | 27 ns | 49 ns | regulator step on its pump load, fitted |
| regulator slew | 1.98 V/us | 1.18 V/us | 3.14 V/us | same |
| regulator time constant | 1.1 ns | 58 ns | 1.2 ns | same |
| RMS error of the fit on VOUT | 165 mV | 236 mV | 94 mV | same |
| rising and falling trip, at VOUT | 3.100 and 2.967 V | 3.101 and 2.988 V | 3.098 and 2.946 V | comparator with its bias |
| comparator filter time constant | 539 ns | 593 ns | 480 ns | same |
| bias with the start-up amplifier on and off | 88 and 41 uA | 69 and 28 uA | 111 and 57 uA | same |
| wake-up, model and transistors | 0.900 and 0.901 us | 1.393 and 1.556 us | 0.701 and 0.738 us | model and wake-up runs |

The fit trades the regulator's delay against its slew, so the two move together between corners. The fit error is large because the transistors' VOUT lingers near 0.2 V while the pump starts at low VPMP, which a pump with Voc = K VPMP cannot show. The wake-up time, which is the figure compared, agrees within 10.4%.

![Model against transistors](plot_model.png)

Records made with the model, too long for CI, are in Model records: wake-up time against VDD and temperature, and the average supply current of a duty-cycled radio.

## Curves

![Load step](plot_loadstep.png)

![VOUT and efficiency against load](plot_load.png)

![VOUT over mismatch samples](plot_mismatch.png)

![Efficiency against VDD at ff and 85 C](plot_supply.png)

The efficiency curve against VDD is drawn at ff and 85 C, with VDD brought to each point from below and from above so that the supply detector starts in a defined state (steady bench at each point, `make plots` on the circuits of revision d5d9343, extracted pair). That bench did not yet count the sequencer's gates, which with their clock gated lower the efficiency at 1.98 V by 0.01 points (20.25% against 20.24% at fast_hot in the CI runs of revisions d5d9343 and 5e7ae90). The efficiency falls from 22.96% at 1.80 V to 20.26% at 1.98 V, because the gate-clock charge and the regulator's drop grow with VDD. It shows no step at the detector's trips, because nothing uses HIGH in this revision.

![Unit-cell pair](cp_pair.png)

`make plots` redraws the curves from the runs that it names, and `make picture` redraws the layout.
