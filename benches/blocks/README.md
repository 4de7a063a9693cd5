# Block testbenches

Every deck here starts with `.include header.spice` and takes nothing else from the kit: `make block` writes that header into the deck's run folder from `$PDK_ROOT` and the corner name, with the model section, `.temp` and `.param supply`.

Each deck tests one block on its own, with ideal sources in place of its neighbours. You run one deck at one corner, or every deck at one corner:

    make block BENCH=ldo_stab CORNER=tt
    make blocks CORNER=tt

Each run has its own folder, `build/blocks/BENCH-CORNER/`, which holds the header, the log (`run.log`) and any waveform the deck writes. The runner prints every `name = number` line of the log and the CPU time, and it fails on any ngspice error, failed measure or non-zero exit.

## Writing a deck

A deck has a title line, then `.include header.spice`, then its circuit. Includes of the blocks are relative to the deck (`.include ../../spice/ldo.spice`). A supply that follows the corner is written `{supply}`, and logic inputs high at the supply take `{supply}` too. A deck never sets `.temp`, `.lib` or `supply` itself.

## Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot | ff | 1.98 V | 85 C | low |
| slow_hot | ss | 1.62 V | 85 C | high |
| fast_cold | ff | 1.98 V | -40 C | low |
| fast_hot_low | ff | 1.62 V | 85 C | low |
| slow_cold_rclow | ss | 1.62 V | -40 C | low |
| fast_hot_rchigh | ff | 1.98 V | 85 C | high |

The first three are the sign-off corners. The others are the crossings that `make crossings` runs. The kit's model library pairs its resistor and capacitor corners with typical transistors only, so for a transistor corner with moved passives the header writes out the transistor section and replaces its passive files, as signoff does.

## Decks

| Deck | Block | What it prints | Corner it was written for |
|---|---|---|---|
| `junction_check` | one nfet_g5v0d10v5 | drain junction capacitance with and without `ad`/`pd` | tt |
| `pmos_sign` | one pfet_g5v0d10v5 switch | sign of `[id]` and `[vds]` in forward and reverse conduction | tt |
| `ldo_stab` | ldo, pgcomp, fbdiv | outer loop gain and margin, and Z_VPMP against frequency, at 0, 10 and 100 uA | tt |
| `ldo_inner` | ldo's inner loop, with VC from a source | inner-loop gain and margin with the clocks held, at 210 and 520 uA, and VPMP on a 0 to 520 uA step | tt |
| `ldo_startup` | ldo with PGOOD low | start-up loop gain and margin with the clocks held, at 210 and 520 uA | tt |
| `ldo_loadstep` | ldo, pgcomp, fbdiv | undershoot and settling on a 10 to 100 uA step | tt |
| `ldo_wake` | ldo, pgcomp, fbdiv | VPMP slew and VOUT wake-up from EN | tt |
| `ldo_shutdown` | ldo, pgcomp, fbdiv | supply current with EN low | fast_hot |
| `pgcomp_trip` | pgcomp behind the divider's 237 kOhm | trip points and hysteresis at VOUT, decision time and supply current | tt |
| `fbdiv_match` | fbdiv | spread of the set point VREF x 44/16 over 100 fixed-seed mismatch samples, and the divider current | tt |
| `vdet_trip` | vdet | rising and falling trips in VDD and the hysteresis from a 1 mV/us triangle, supply current with EN high below and above the trip and with EN low at the corner's supply, settling from EN with VDD above the trip, the ready delay against the divider's and the bias's settling, and HIGH's highest level while it must stay low | every corner |
| `vdet_match` | vdet | mean, sigma, least and greatest rising trip and least hysteresis over 50 fixed-seed mismatch samples | tt, slow_cold and fast_hot |
| `tb_clkgen` | clkgen | edges, crossings, non-overlap, dead time at each edge, when both flying nodes finish each edge, and supply current | tt |
| `tb_clkgen_shutdown` | clkgen | supply current with EN low and CLK running | fast_hot |
| `outstage_discharge` | outstage | discharge time of VOUT | slow_cold |
| `outstage_leak` | outstage | leakage with DISCHARGE low | fast_hot |
| `pump_steady` | pump | VOUT, ripple and gate levels at 110 uA with ideal clocks | tt |
| `pump_clocked` | pump and clkgen | switch currents at 110 uA, once with HIGH and READY low and once with them high, for `make switches` (forward and reverse charge through the PMOS switches per period, and the reverse share) | every corner |

The shutdown and leakage decks mean most at fast_hot, and the discharge deck at slow_cold, so run those at that corner when you need their figures (`make block BENCH=ldo_shutdown CORNER=fast_hot`).
