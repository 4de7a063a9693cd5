# HEMP

HEMP is a 3.3 V gate-bias charge pump, built as a hard macro for the RF antenna switch of a SKY130 sub-GHz transceiver. It runs from the 1.62 to 1.98 V supply, draws under 1 uA when disabled and wakes from EN to a regulated output within 2 us, so the radio can power it down between bursts.

A linear regulator sets the supply (VPMP) of two interleaved cross-coupled two-stage pump cells, so the pump multiplies VPMP by about 2.9. A res_high_po divider closes the loop on VOUT, a power-good comparator tells the wake-up sequencer when VOUT is near its target, and the sequencer releases the output discharge, starts the drivers and raises READY. Every PMOS switch and gate clamp of the pump carries its drain and source vertical PNPs and its well resistance and junction capacitance in every simulation, and the deep n-wells of the NMOS switches carry theirs. The two pump cells are drawn as one unit-cell pair, and every figure of the macro is simulated with that pair extracted from its layout.

The datasheet (Datasheet, in `doc/`) is the user guide: ports, operating conditions, results over corners, timing, integration and the real-number model.

```
 VDD --> ldo: 5T OTA --> level shift --> folded flipped voltage follower --> 1:80 pass --> VPMP --+--> flying-clock drivers
  VREF --^    ^ FBI = FBD        start-up amplifier (PGOOD low), slew boost                      +--> cp_pair (2 cells x 2 stages)
              |                                                                                              |
           fbdiv (44 x res_high_po, feed-forward MIM) <------------------------------------------------- VOUT --> outstage
              | PGT                                                                                           (40 pF, discharge)
           pgcomp --> PGOOD --> hemp_seq (SystemVerilog) --> DISCHARGE, DRIVE_EN, READY
 VDD --> vdet (trip 1.864 V) --> HIGH (unused today)
 CLK --> clkgen: EN and DRIVE_EN gates, phase generation, 5 ns delay for cell B
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | the only supply |
| CLK | in | VDD logic, 50 MHz | may run in shutdown |
| EN | in | VDD logic | asynchronous |
| VREF | in | 1.2 V | gates, and the start-up tap while PGOOD is low |
| VOUT | out | 3.3 V | 0 to 100 uA, 20 pF external |
| READY | out | VDD logic | VOUT regulated, valid only while VDD is within its range |

## Blocks

| Block | File | Contents |
|---|---|---|
| regulator | `spice/ldo.spice` | bias; five-transistor OTA with a low-threshold PMOS mirror and 8 pF on its output; level shift with its body on its source; inner loop (folded flipped voltage follower whose pass device, a 350 um pfet_01v8, mirrors the fold current 80 times); start-up amplifier on the OTA's output while PGOOD is low; slew boost driven by a replica of the follower; about 440 pF on VPMP. Its design is in the document Pump supply regulator |
| feedback divider | `spice/fbdiv.spice` | 44 res_high_po units of 22.7 kOhm (1 MOhm, 3.3 uA), FBD at 16/44 and PGT at 17/44, 0.70 pF feed-forward MIM across the upper string |
| power-good comparator | `spice/pgcomp.spice` | continuous-time comparator, a mirror-loaded pair whose PGT side gains two input units while PGOOD is high, for about 130 mV of hysteresis at VOUT under a rising trip of 3.10 V; behind a 500 ns filter on PGT that holds PGOOD, and so the regulator's hand-over, until VOUT has nearly stopped ramping |
| clock generator | `spice/clkgen.spice` | EN and DRIVE_EN gates, flying clocks from VPMP, boosted gate clocks from VDD, 5 ns delay for cell B; its HIGH and READY inputs are kept for a flying equaliser and unused today |
| supply detector | `spice/vdet.spice` | res_high_po divider of VDD against VREF with a switched tap for 32 mV of hysteresis, rising trip 1.864 V, about 1 uA while EN is high and none while it is low, HIGH held low after EN until the detector has settled; placed for the flying equaliser and a later gain-hopping mode, and unused today |
| pump cell | `spice/cp_cell.spice`, `spice/cp_pair.spice` | two cross-coupled stages with thick-oxide NMOS switches in isolated p-wells and PMOS switches with boosted gates and gate clamps; the pair holds cells A and B |
| well parasitics | `spice/pump.spice` | vertical PNPs, well resistance and junction capacitance of every PMOS n-well and NMOS deep n-well, with the drawn areas |
| output stage | `spice/outstage.spice` | 40 pF reservoir and the discharge switch |
| sequencer | `rtl/hemp_seq.sv` | synchronised EN, DRIVE_EN and DISCHARGE, READY after 16 clocks of PGOOD, outputs gated by the level of EN, the flops' clock stopped in the ready state by the kit's integrated clock gate; co-simulated through Icarus, and placed and routed on sky130hd by the stock OpenROAD flow (`flow/`) |
| model | `model/hemp_model.sv` | real-number model of the macro with the sequencer's RTL inside, its parameters taken from block simulations at each corner |

## Results

Every figure in the first table comes from one `signoff run signoff/hemp.toml`, run by `.ci/run` on a clean clone of revision 86a5cd8. The two pump cells are simulated as extracted from the drawn pair (`cp_pair`, Magic extraction with wiring capacitance), and the other blocks as their schematics with estimated wire loads. The whole macro runs at transistor level with the well parasitics in place. The wake, clock-stop and model benches co-simulate the sequencer, and the benches that start at their operating point hold its outputs at their pump-state levels (Simulation time, below). The steady bench also runs the sequencer's gate netlist from the flow on VDD, in a deck of its own on a replay of the macro's CLKSEQ and PGOOD, so the efficiency and supply power count its current. The last column names the bench of `signoff/hemp.toml` that made each figure, and `signoff/pending` lists every open item.

Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, low).

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| whole sequence (enable, regulation, READY, disable, discharge) | works | yes | yes | yes | wake |
| wake-up, EN to VOUT within 2%, 100 uA | at most 2 us | 0.90 us | 1.56 us | 0.74 us | wake |
| EN to READY, 100 uA | at most 2 us (own row) | 1.56 us | 1.96 us | 1.46 us | wake |
| VOUT's error from its final value as READY rises | (printed, goal within 1%) | -0.44% | -1.42% | +0.31% | wake |
| PGOOD falling to READY falling, CLK stopped during regulation | at most 100 ns (own row) | 0.38 ns | 0.68 ns | 0.26 ns | clockstop |
| VOUT at no load, 10 mismatch samples | 3.201 to 3.399 V | 3.291 to 3.307 V | 3.285 to 3.301 V | 3.297 to 3.313 V | vout |
| VOUT at 100 uA, 10 mismatch samples | 3.201 to 3.399 V | 3.288 to 3.304 V | 3.277 to 3.293 V | 3.296 to 3.312 V | vout |
| VOUT at 100 uA at ff, 1.62 V, 85 C (a crossing) | 3.201 to 3.399 V | | | 3.293 V | vout |
| ripple at 100 uA | at most 50 mV (stretch 20 mV) | 2.3 mV | 3.9 mV | 2.7 mV | steady |
| efficiency at 100 uA, the sequencer's gates counted | at least 20% (stretch 30%) | 23.46% | 26.49% | 20.24% | steady |
| efficiency at 100 uA at fast_hot, with margin | at least 20.5% (own row) | | | **20.24%, missed** | steady |
| the sequencer's supply current in the ready state, clock gated | (printed) | 0.34 uA | 0.30 uA | 0.44 uA | steady |
| supply power at 100 uA | at most 1.8 mW at tt | 1.41 mW | | | steady |
| undershoot, 10 to 100 uA step, clock-period average | at most 120 mV | 86 mV | 116 mV | 77 mV | loadstep |
| raw dip of VOUT on the same step | (printed) | 87 mV | 118 mV | 79 mV | loadstep |
| settling to 1% after the step | at most 2 us | 0.52 us | 0.76 us | 0.40 us | loadstep |
| ringing, last 1 us of 5 us after the step | at most 10 mV | 0.03 mV | 0.05 mV | 0.01 mV | loadstep |
| phase margin, worst of 0 and 100 uA | at least 45 deg | 70.9 deg | 61.2 deg | 72.8 deg | stab |
| crossover at 100 uA | (printed) | 727 kHz | 606 kHz | 860 kHz | stab |
| shutdown current at 85 C, with the sequencer's gates from the flow's netlist | at most 1 uA | 0.021 uA | 0.009 uA | 0.049 uA | shutdown |
| power-good hysteresis at VOUT | at least 50 mV (own row) | 132.9 mV | 112.7 mV | 152.0 mV | model |
| model wake-up against the transistors | at most 15% | 0.1% | 10.5% | 5.0% | model |
| sequencer testbench around the model, failures of checks | 0 | 0 of 354 (no corner) | | | seq |
| unknown outputs after power-up while EN stays low | 0 | 0 (no corner) | | | seqreset |
| routing violations, and worst slack at the slow and fast Liberty corners with a 5% derate | 0, at least 0 ns | 0, 0.69 and 0.204 ns (no corner) | | | flow |
| VOUT shift from the well parasitics at 85 C, local and output ties | (printed) | 0.068 and 0.019 mV | 0.038 and -0.36 mV | 0.063 and 0.070 mV | parasitic |
| peak PNP collector current during wake-up at 85 C, local and output ties | (printed) | 1063 and 438 uA | 748 and 227 uA | 1244 and 1313 uA | parasitic |

The undershoot is read on VOUT averaged over each clock period, as the specification's measurement rule asks, and the loadstep bench prints the raw dip, ripple included, beside it. The parasitic bench runs at 85 C at every corner's process and supply. The well parasitics move the settled output by under 0.5 mV, but the vertical PNPs carry up to 1.3 mA into the substrate during wake-up. VOUT's error as READY rises is read on VOUT averaged over the clock period before READY, against the final value of the wake-up measurement. The rows marked as own rows are the project's, in `signoff/hemp.toml`, beside the specification's.

Efficiency meets its row at fast_hot, at 20.24% with the sequencer's gates counted, about a quarter of a point above it. The project holds it at 20.5% there in a row of its own, because the steady deck's step limit alone moves the figure by about 0.16 points, and that row is still missed and on the pending list. With the schematic pair the efficiency at fast_hot was 22.6%, and the wiring of the drawn pair, mostly the MIM bottom plates of the flying clocks, costs about 145 uA of supply current. Cutting the gate-clock drivers to a quarter of their first width (sized for their 0.5 pF load) and the flying drivers' middle stages to half took it from 19.41% to 20.25%, with the sequencer left out. Counted, the sequencer's flops and clock tree drew 17.7 uA at 50 MHz in the ready state and took it to 19.82% (steady bench on revision 3d36997, extracted pair), so the sequencer now stops its flops' clock there through the kit's integrated clock gate, and draws 0.44 uA (Design failures, Integration). The reverse charge through the PMOS switches that the slower gate clocks allow stays under 0.25% of the forward charge at every corner (`make switches`). A flying equaliser, enabled by the supply detector only above 1.86 V and with READY, gave 21.38% in the macro, but VOUT jumped 14 to 24 mV each time it switched on or off, against the 10 mV allowed, and its 316 transistors made every macro bench about three times slower at every corner, so it was taken out again (Design failures, Layout of the cell pair).

The model row compares the real-number model's wake-up with the transistors' at each corner, both made by the model bench in one run, with the model's parameters taken from block runs at that corner (Datasheet, Model). The sequencer's rows come from Icarus runs on the RTL, and the flow rows from one run of the stock OpenROAD flow, so none of them has a corner.

Four planted faults run in CI, each a patch applied to a copy of the project:

| Fault | Patch | Caught by |
|---|---|---|
| cell B's PMOS gate clocks swapped in the clock generator | `tests/faults/swapped_gate_clocks_b.patch` | function_tt row |
| READY raised after 15 clocks of PGOOD in the sequencer | `tests/faults/ready_after_15_clocks.patch` | logic_bench row |
| the regulator's slew-boost switch with its gate on VSS | `tests/faults/slew_boost_off.patch` | wake_time row |
| a boost capacitor wired to the other gate node in the layout | `tests/faults/boost_other_gate.patch` | LVS of `signoff/cellpair.toml` |

The slew-boost fault also moves the model. With it applied to a copy, the model bench at slow_cold fitted a slew of 0.59 V/us in place of 1.18 V/us, and the model's wake-up grew from 1.37 to 2.29 us against 3.09 us for the transistors (`signoff sim signoff/hemp.toml model --corner slow_cold` on the patched copy, extracted pair).

The following figures come from other runs, each named. The mismatch runs, the inner loop margins and the Z_VPMP figures at tt and fast_hot were made before the divider was lightened to 1 MOhm and have not been run again. Z_VPMP at slow_cold (80 Ohm at 100 uA) was run with it. None of them but the switch charge has been run since the supply detector was placed and the gate-clock and flying drivers were cut down.

| Figure | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Z_VPMP peak up to 1 MHz at 10 and 100 uA | 54 and 58 Ohm | 66 and 80 Ohm | 44 and 44 Ohm | `make block BENCH=ldo_stab`, schematic |
| inner loop margin, clocks held, 210 and 520 uA drawn | 56, 57, 69 deg | 61, 63, 75 deg | 53, 53, 64 deg | `make block BENCH=ldo_inner`, schematic |
| charge through the PMOS switches per period, forward and reverse | 4.40 and 0.0016 pC | 4.39 and 0.0000 pC | 4.41 and 0.0106 pC | `make switches` on revision 72ed122, schematic pump and clock generator at a fixed VPMP; the reverse charge is at most 0.24% of the forward charge at all eight corners of the block testbenches |
| efficiency at 100 uA at ff and 85 C against VDD, brought up from 1.72 V and down from 1.98 V | | | 22.96% at 1.80 V, 22.01% at 1.86 V, 21.40% at 1.90 V, 20.26% at 1.98 V, no step at the detector's trips | `make plots ARGS="--only supply"` on the circuits of revision d5d9343, extracted pair, before the steady bench counted the sequencer's gates (Datasheet, Curves) |
| wake-up at slow_cold, 10 mismatch samples | | 1.49 us mean, 0.086 us sigma, 1.59 us worst | | `make mismatch`, extracted pair |
| VOUT at tt, 30 mismatch samples, no load and 100 uA | 3.311 and 3.299 V mean, 12 and 13 mV sigma | | | `make mismatch`, extracted pair |

`make crossings` ran each block's shortest testbench and the macro's wake bench at five crossings of the ranges (Crossings, in `doc/`), before the supply detector was placed and the drivers were cut down, and has not been run since. Every run passed then. The supply detector's own testbench (`vdet_trip`) and the clock testbench have been run at all eight corners since (Datasheet, Clock generator and Supply detector). It found the regulator's loop gain at 12 dB at ff, 1.62 V and 85 C, which was mended, and Z_VPMP of 92 Ohm at ss, 1.62 V and 85 C against the plan's 80 Ohm. With the 1 MOhm divider it is 95 Ohm there (`make block BENCH=ldo_stab CORNER=slow_hot`, schematic), and the undershoot there is 116.9 mV (`signoff sim signoff/hemp.toml loadstep --corner slow_cold --at temp=85`, extracted pair). `make mismatch` (Mismatch, in `doc/`) keeps VOUT at least 6 sigma inside its 3% window.

## Layout of the unit-cell pair

![cp_pair](doc/cp_pair.png)

`layout/cp_pair.py` draws the pair with gdstk from single devices that Magic's generators of the PDK draw (`make layout` writes `build/gds/cp_pair.gds`, `make picture` redraws `doc/cp_pair.png`). Cell B is the mirror image of cell A about the pair's axis, so both cells see the same wiring. Each cell's two stages are one row of 14 flying capacitors each. The phase A columns sit on one half of the row and the phase B columns on the other, each phase B column the mirror image of a phase A column, so both phases see the same plate and wiring. Alternating columns were drawn first, but they ran the two clock straps side by side along the whole row and cost about 5 points of efficiency at fast_hot (Design failures, Layout of the cell pair). The PMOS switches and clamps sit in their n-well with taps on both long sides, the NMOS switches in isolated p-wells over deep n-well with their rings, and the boost capacitors beside the switches they drive. The drawn well areas, perimeters and tap distances set the well parasitics in `spice/pump.spice`.

The pair measures 495.6 x 318.0 um (157,600 um2). `signoff run signoff/cellpair.toml` checks it: Magic's full DRC and the PDK's KLayout deck report no error, Netgen matches the layout to `spice/cp_pair.spice`, and the macro's wake bench runs with the extracted pair at every corner. A planted layout fault (a boost capacitor wired to the other gate node, `tests/faults/boost_other_gate.patch`) is caught by LVS.

## Using it

You need the SKY130 PDK under `PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Magic, Netgen, KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with NumPy, SciPy, gdstk and pytest (and matplotlib for `make plots`), and the `signoff` command, which is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | the unit tests of the measurement scripts, then `signoff run` on `signoff/hemp.toml` and `signoff/cellpair.toml` |
| `make layout` | draws the unit-cell pair into `build/gds/cp_pair.gds` |
| `make picture` | redraws `doc/cp_pair.png` from the GDS |
| `make wake` | the wake-up bench at tt, with the sequencer co-simulated and the extracted pair |
| `make block BENCH=NAME CORNER=CORNER` | one block testbench of `benches/blocks/` at one corner (`make blocks CORNER=CORNER` runs them all) |
| `make switches CORNER=CORNER` | forward and reverse charge through the PMOS switches, with the transistor clock generator driving the pump, once with HIGH and READY low and once with them high (the two agree until the clock generator has a flying equaliser) |
| `signoff sim benches/equaliser.toml BENCH --corner CORNER` | the benches for a flying equaliser, kept outside the sign-off until one is built: `eqswitch` ramps VDD through the supply detector's trips at 100 uA and prints VOUT's step as HIGH switches, and `loadstep_high` steps the load at VDD just above the falling trip |
| `make crossings` | each block's shortest testbench and the macro's wake bench at the crossings of the ranges; writes `doc/crossings.md` |
| `make mismatch` | 30 mismatch samples of the vout bench at tt and 10 of the wake bench at slow_cold; writes `doc/mismatch.md` |
| `make model CORNER=CORNER` | the model bench at one corner: block runs for the model's parameters, the transistor wake-up and the model in Icarus |
| `make seq` | the sequencer's self-checking testbench around the model |
| `make seqreset` | the sequencer's Icarus reset test, EN low from time zero |
| `make flow` | the stock OpenROAD flow on the sequencer, its violations and slacks; regenerates the check of `spice/hemp_seq_gates.spice` |
| `make records` | model records outside CI: wake-up against VDD and temperature, and a duty-cycled radio's supply current; writes `doc/records.md` |
| `make plots` | the datasheet's curves in `doc/` from the runs that it names |
| `make sizing` | the pump's Rout, stage gain and supply currents at the regulated VPMP at each corner, and the rise of Rout at slow_cold if each flying edge stops at mid-swing for an equalise |
| `make tables` | the gm/ID and inverter delay tables in `hemp/tables/` from PDK sweeps |

CI (`.ci/run`) installs what it needs and runs `make test`. The crossings and mismatch runs take about 280 CPU minutes together and are kept out of CI.

## Simulation time

The whole of `.ci/run` on a clean clone of revision 86a5cd8 took 5945 s (99.1 minutes) of wall time on this machine's 8 cores, with nothing else running. That is inside the 120-minute limit and far over the 45 minutes that the project holds, and this is an open item. Its processes used 43187 s of user CPU time. The spec group of `signoff/hemp.toml` took 5288 s and its three planted faults 618 s, which run after it with three cores each: `make signoff` gives the macro's sign-off one core more than the machine has, so that the slew-boost fault's three wake-up runs take one round. `signoff/cellpair.toml` (DRC, LVS, extraction, three wake runs and its planted fault) runs beside the macro's sign-off from the start, so it adds no wall time of its own.

The CI run of revision 5e7ae90 took 110.8 minutes on this machine on another day, and its landing run went over 120 minutes. Since then the regulator's decoupling bank is one instance, the vout deck's step is limited to 150 ps in place of 100 ps, the stab bench runs its two loads in decks of their own side by side, and the faults take one round in place of two (Design failures, CI time). Each ngspice run takes more CPU time in CI than alone. The steady bench's gate deck at tt, which none of these changes touch, took 230 CPU seconds alone on this machine after the run, against 311 in it (256 in the run of revision 5e7ae90), while up to 18 ngspice runs shared the 8 cores as the stab, model and parasitic benches ran their decks side by side. The vout bench's 31 runs took 12490 CPU seconds against 15721. The parasitic and clock-stop runs, whose rows come last, set the end of the spec group.

The table gives the ngspice runs of that CI run, bench by bench. The CPU time of each run was read from `/proc` every 2 s while it ran, so each figure is within 2 s, and the wall time is the time over which the run was seen. Wall time exceeds CPU time where more runs than cores were running. The model bench's figures include its seven block runs at each corner and its transistor wake-up, and the parasitic bench runs two decks at each corner. The Icarus benches, the stock flow and the extractions of the fault copies are not in the table.

| Bench | Runs | Simulated per run | CPU per run | Wall per run | CPU in all |
|---|---|---|---|---|---|
| vout (10 mismatch samples at three corners and one crossing) | 31 | 4.05 us | 367 to 468 s | 419 to 747 s | 12490 s |
| stab (two decks a corner, one for each load) | 6 | 4.52 us | 1028 to 1072 s | 1859 to 2003 s | 6268 s |
| parasitic (two decks a corner, two macros a deck) | 6 | 2.72 us | 867 to 887 s | 1296 to 1434 s | 5275 s |
| model (block runs and transistor wake-up) | 24 | up to 4.35 us | up to 907 s | up to 1653 s | 4669 s |
| loadstep | 3 | 7.22 us | 971 to 1035 s | 1537 to 1747 s | 3007 s |
| steady, the macro's deck and then the sequencer's gates | 3 and 3 | 2.6 us each | 582 to 592 s and 301 to 378 s | 719 to 781 s and 464 to 630 s | 1757 and 991 s |
| wake | 3 | 4.35 us | 685 to 723 s | 1005 to 1039 s | 2125 s |
| clockstop | 3 | 3.6 us | 479 to 536 s | 546 to 728 s | 1523 s |
| shutdown | 3 | 1 us | 105 to 106 s | 117 to 141 s | 318 s |
| wake, in the two circuit fault runs | 4 | 4.35 us | 532 to 600 s | 532 to 600 s | 2213 s |
| wake, in `signoff/cellpair.toml` | 3 | 4.35 us | 690 to 736 s | 1009 to 1069 s | 2161 s |

### What keeps the runs short

The vout, steady, loadstep and stab benches start near their operating point and read windows that their scripts check for settling. They include `benches/running.spice`, which holds VOUT at its nominal value and PGOOD low in the operating point only. The start-up amplifier then sets VPMP near its value at 100 uA, and the main amplifier's output, the slowest node of the loop, follows from the devices of the corner. EN is high from the start, and the sequencer's outputs are held at their levels in the pump state (DISCHARGE low, DRIVE_EN and READY high) through its output cells. A co-simulated sequencer would cost four times the time points, because its analog-to-digital bridge keeps ngspice's step near 50 ps through every clock period. The steady bench then runs the flow's gate netlist of the sequencer on VDD, on piecewise-linear copies of the CLKSEQ and PGOOD that the macro's deck recorded (within 2 mV), and adds its supply current to the macro's over the same window. In the macro's deck the kit clock gate and input buffer that take CLKSEQ and PGOOD into the gates load those nets, on the bench supply. The gates' EN input rises 2 ns into the run, which clears the flops, and the script checks that the gates hold their ready state across the window. With their 674 transistors in the macro's deck it took about four times its CPU time; in a deck of their own with ngspice's own steps they add about half the macro deck's CPU time (301 to 378 s against 582 to 592 s in the CI run of revision 86a5cd8). Where a figure needs short steps, the deck limits them itself: 150 ps for vout, 100 ps for loadstep and 50 ps for steady and stab. The stab bench runs its deck at 100 uA and at no load side by side, each from its own operating point, which halves the longest runs of the spec group. The regulator's 52 decoupling transistors are one instance with `m=52`, which ngspice evaluates once. The comparisons behind these choices are in Design failures, Benches started at their operating point and CI time.

| Bench | Window | Fails when |
|---|---|---|
| vout | last 10 clock periods before the step to no load (1.8 us) and before the end (4.05 us) | the mean has moved more than 3 mV from the 10 periods before |
| steady | last 20 clock periods before the end (2.6 us) | the halves of the window differ by more than 1 mV |
| loadstep | 10 clock periods before the step (2.2 us), then 5 us after it | the mean before the step has moved more than 1 mV, or VOUT leaves 1% in the last 1 us |
| stab | 2.5 us from 2.0 us, in one deck at 100 uA and one at no load | VOUT drifts more than 5 mV under the tones across a window |

The wake, clock-stop and model benches wake the macro from zero with the sequencer co-simulated, as their figures need. The wake deck holds EN high for 3.55 us, a little over the 3.5 us that the wake-up measurement needs, and ends 0.7 us after EN falls, once the discharge has taken VOUT under 0.1 V (0.39 us at tt and 0.51 us at slow_cold). The parasitic decks drive DISCHARGE and DRIVE_EN at the clock edges at which the sequencer moves them after EN, and the faults stay on the wake bench, whose wake-up they change.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `pump.spice` and `hemp_analog.spice` are the levels above |
| `rtl/` | the wake-up sequencer |
| `model/` | the real-number model of the macro |
| `flow/` | the OpenROAD flow configuration, constraints and script of the sequencer, and the generator of its gate netlist |
| `layout/` | the gdstk script of the unit-cell pair and its picture script |
| `benches/` | ngspice decks, the harness that feeds them, block testbenches in `benches/blocks/`, the model bench's block decks and Icarus bench in `benches/model/`, and the sequencer's testbenches in `benches/logic/` |
| `hemp/` | measurement, run and sizing scripts, and the sizing tables |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurement scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its curves, regulator design, design review, failure notes, crossings, mismatch and model records, layout picture |
