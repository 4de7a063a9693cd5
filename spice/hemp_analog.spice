* HEMP analog top level
.include ldo.spice
.include pgcomp.spice
.include fbdiv.spice
.include clkgen.spice
.include vdet.spice
.include outstage.spice
.include pump.spice

* every block but the pump
.subckt hemp_core VDD VSS CLK EN VREF VOUT FBD FBI PGOOD DISCHARGE DRIVE_EN READY CLKSEQ VPMP
+ A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN
xldo VDD VSS VREF FBI EN PGOOD DRIVE_EN VPMP NBIAS ldo
xpgcomp VDD VSS VREF PGT NBIAS EN PGOOD pgcomp
xfbdiv VOUT FBD PGT VSS fbdiv
xvdet VDD VSS VREF EN HIGH vdet
xclkgen VDD VPMP VSS CLK EN DRIVE_EN HIGH READY CLKSEQ A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN clkgen
xoutstage VOUT DISCHARGE VSS outstage

* wire load estimates, about 0.1 fF/um of metal 2
cw_vref VREF VSS 15f
cw_nbias NBIAS VSS 10f
cw_fbd FBD VSS 10f
cw_pgt PGT VSS 10f
cw_pgood PGOOD VSS 15f
cw_high HIGH VSS 10f
cw_ready READY VSS 15f
cw_vpmp VPMP VSS 60f
cw_a_fly A_FLY VSS 20f
cw_a_flyn A_FLYN VSS 20f
cw_a_gate A_GATE VSS 20f
cw_a_gaten A_GATEN VSS 20f
cw_b_fly B_FLY VSS 20f
cw_b_flyn B_FLYN VSS 20f
cw_b_gate B_GATE VSS 20f
cw_b_gaten B_GATEN VSS 20f
.ends hemp_core

* macro with the product well ties
.subckt hemp_analog VDD VSS CLK EN VREF VOUT FBD FBI PGOOD DISCHARGE DRIVE_EN READY CLKSEQ
xcore VDD VSS CLK EN VREF VOUT FBD FBI PGOOD DISCHARGE DRIVE_EN READY CLKSEQ VPMP
+ A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN hemp_core
xpump VPMP A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS pump
cw_vout VOUT VSS 40f
.ends hemp_analog

* every PMOS n-well on VOUT
.subckt hemp_analog_output VDD VSS CLK EN VREF VOUT FBD FBI PGOOD DISCHARGE DRIVE_EN READY CLKSEQ
xcore VDD VSS CLK EN VREF VOUT FBD FBI PGOOD DISCHARGE DRIVE_EN READY CLKSEQ VPMP
+ A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN hemp_core
xpump VPMP A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS pump_output
cw_vout VOUT VSS 40f
.ends hemp_analog_output

* product well ties, no well parasitics
.subckt hemp_analog_bare VDD VSS CLK EN VREF VOUT FBD FBI PGOOD DISCHARGE DRIVE_EN READY CLKSEQ
xcore VDD VSS CLK EN VREF VOUT FBD FBI PGOOD DISCHARGE DRIVE_EN READY CLKSEQ VPMP
+ A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN hemp_core
xpump VPMP A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS pump_bare
cw_vout VOUT VSS 40f
.ends hemp_analog_bare

* n-wells on VOUT, no well parasitics
.subckt hemp_analog_output_bare VDD VSS CLK EN VREF VOUT FBD FBI PGOOD DISCHARGE DRIVE_EN READY CLKSEQ
xcore VDD VSS CLK EN VREF VOUT FBD FBI PGOOD DISCHARGE DRIVE_EN READY CLKSEQ VPMP
+ A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN hemp_core
xpump VPMP A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS pump_output_bare
cw_vout VOUT VSS 40f
.ends hemp_analog_output_bare
