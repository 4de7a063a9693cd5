# HEMP

HEMP is a 3.3 V gate-bias charge pump, built as a hard macro for the RF antenna switch of a SKY130 sub-GHz transceiver. It runs from the 1.62 to 1.98 V supply, draws under 1 uA when disabled and wakes from EN to a regulated output within 2 us, so the radio can power it down between bursts.

A linear regulator sets the supply (VPMP) of two interleaved cross-coupled two-stage pump cells, so the pump multiplies VPMP by about 2.9. A res_high_po divider closes the loop on VOUT, a power-good comparator tells the wake-up sequencer when VOUT is near its target, and the sequencer releases the output discharge, starts the drivers and raises READY. Every PMOS switch of the pump carries its drain and source vertical PNPs and its well resistance and junction capacitance in every simulation, and the deep n-wells of the NMOS switches carry theirs.

```
 VDD --> ldo (5T OTA, PMOS pass, start-up preset and boost) --> VPMP --+--> flying-clock drivers
  VREF --^  ^ FBI = FBD                                                +--> cp_pair (2 cells x 2 stages)
            |                                                                    |
         fbdiv (44 x res_high_po) <------------------------------------------- VOUT --> outstage
            | PGT                                                                      (40 pF, discharge)
         pgcomp --> PGOOD --> hemp_seq (SystemVerilog) --> DISCHARGE, DRIVE_EN, READY
 CLK --> clkgen: EN and DRIVE_EN gates, phase generation, 5 ns delay for cell B
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | the only supply |
| CLK | in | VDD logic, 50 MHz | may run in shutdown |
| EN | in | VDD logic | asynchronous |
| VREF | in | 1.2 V | gates only |
| VOUT | out | 3.3 V | 0 to 100 uA, 20 pF external |
| READY | out | VDD logic | VOUT regulated |

## Results

Every figure below comes from one `signoff run signoff/hemp.toml`, run through `.ci/run` on a clean clone of this revision. All are schematic simulations (no layout is drawn yet) of the whole macro at transistor level, with the sequencer co-simulated and the well parasitics in place. The last column names the bench of `signoff/hemp.toml` that made each figure, and `signoff/pending` lists every open item.

Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, low).

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| whole sequence (enable, regulation, READY, disable, discharge) | works | yes | yes | yes | wake |
| wake-up, EN to VOUT within 2%, 100 uA | at most 2 us | 0.80 us | 1.80 us | 0.66 us | wake |
| VOUT at no load, 10 mismatch samples | 3.201 to 3.399 V | 3.286 to 3.349 V over all corners | | | vout |
| VOUT at 100 uA, 10 mismatch samples | 3.201 to 3.399 V | 3.270 to 3.335 V over all corners | | | vout |
| ripple at 100 uA | at most 50 mV (stretch 20 mV) | 3.9 mV | 14.5 mV | 2.5 mV | steady |
| efficiency at 100 uA | at least 20% (stretch 30%) | 24.9% | 28.1% | 21.6% | steady |
| supply power at 100 uA | at most 1.8 mW at tt | 1.33 mW | | | steady |
| charge back through the PMOS switches per period | (printed) | 4.42 pC | 4.48 pC | 4.45 pC | steady |
| undershoot, 10 to 100 uA step | at most 120 mV | 130 mV | 160 mV | 130 mV | loadstep |
| settling to 1% after the step | at most 2 us | 0.92 us | 1.18 us | 0.78 us | loadstep |
| phase margin, worst of 0 and 100 uA | at least 45 deg | 70.3 deg | 60.6 deg | 62.8 deg | stab |
| shutdown current at 85 C | at most 1 uA | 0.0055 uA | 0.0042 uA | 0.014 uA | shutdown |
| VOUT shift from the well parasitics at 85 C, local and output ties | (printed) | -0.015 and -0.009 mV | 0.059 and -0.075 mV | 0.000 and -0.005 mV | parasitic |
| peak PNP collector current during wake-up at 85 C, local and output ties | (printed) | 132 and 160 uA | 195 and 336 uA | 108 and 158 uA | parasitic |

The parasitic bench runs at 85 C at every corner's process and supply. The well parasitics move the settled output by less than 0.1 mV, but the vertical PNPs carry up to 336 uA into the substrate during wake-up, more with every n-well on VOUT than with the product's local ties. The undershoot misses its limit at every corner, because the regulator's output impedance at VPMP is still about twice the 80 Ohm budget. It stays on the pending list. The real-number model, the sequencer's own testbench, reset test and flow, and the layout are not built yet, so their rows are open too.

The pump cell alone, driven by ideal clocks at the regulated VPMP, gives the following (`make sizing`, schematic, 60 pF on VOUT, loads including the 10 uA divider).

| Corner | Stage gain a | VPMP for 3.3 V at 110 uA | Rout at 10 / 20 / 110 uA | Plate and junction current |
|---|---|---|---|---|
| tt | 0.983 | 1.148 V | 962 / 947 / 949 Ohm | 179 uA |
| slow_cold | 0.986 | 1.148 V | 1076 / 1043 / 1032 Ohm | 173 uA |
| fast_hot | 0.981 | 1.147 V | 909 / 899 / 902 Ohm | 191 uA |

## Using it

You need the SKY130 kit under `PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Python 3 with NumPy and pytest, and the `signoff` command, which is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | the unit tests of the measurement scripts, then `signoff run signoff/hemp.toml` over every bench and corner |
| `make wake` | the wake-up bench at tt, with the sequencer co-simulated, and its figures |
| `make sizing` | the pump's Rout, stage gain and supply currents at the regulated VPMP at each corner |
| `make tables` | the gm/ID and inverter delay tables in `hemp/tables/` from kit sweeps |

CI (`.ci/run`) installs what it needs and runs `make test`.

## Simulation time

The wake deck runs at about 44 CPU seconds per simulated microsecond at tt with `method=trap reltol=2e-3` (measured on this machine with the whole macro at transistor level and the sequencer co-simulated). That is twice the 20 s per microsecond that the plan aimed at, so the benches are kept short. The whole of `.ci/run` on 8 cores took 44 minutes on this machine (263 CPU minutes), above the 30 minutes aimed at, and the parasitic bench at slow_cold and fast_hot, with four macros in one deck, is the longest run in it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `pump.spice` and `hemp_analog.spice` are the levels above |
| `rtl/` | the wake-up sequencer |
| `benches/` | ngspice decks, the harness that feeds them, and block testbenches in `benches/blocks/` |
| `hemp/` | measurement and sizing scripts, and the sizing tables |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement scripts, with their inputs in `tests/cases/` |
| `doc/` | design review and failure notes |
