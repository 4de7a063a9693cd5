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

Every figure below is from a schematic simulation (no layout is drawn yet) with the well parasitics in place, at the typical corner (tt, 1.8 V, 27 C) unless the row says otherwise. Each names the bench of `signoff/hemp.toml` that made it. The full table at every corner, with what is still unmet, is printed by `signoff run`, and `signoff/pending` lists every open item.

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| wake-up, EN to VOUT within 2% | at most 2 us | see below | tt | wake |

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

The wake deck runs at about 44 CPU seconds per simulated microsecond at tt with `method=trap reltol=2e-3` (measured on this machine with the whole macro at transistor level and the sequencer co-simulated). That is twice the 20 s per microsecond that the plan aimed at, so the benches are kept short.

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
