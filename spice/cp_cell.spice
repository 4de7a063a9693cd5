* HEMP pump unit cell
.subckt cp_cell VIN FLY FLYN GATE GATEN VOUT MID S1A S1B S2A S2B NW1 NW2 PW1 PW2 VSS

* Flying capacitors have their bottom plate (c1) on the clock, so the plate
* capacitance to substrate loads the driver and not the pumped node.
* Switch diffusions are 0.6 um long, one finger equivalent, matching the
* default emitter area of well_par (30 um2).

* stage 1 flying capacitors, 7 x 30 x 28.5 um
Xc1a1 S1A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1a2 S1A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1a3 S1A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1a4 S1A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1a5 S1A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1a6 S1A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1a7 S1A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1b1 S1B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1b2 S1B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1b3 S1B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1b4 S1B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1b5 S1B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1b6 S1B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc1b7 S1B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5

* cross-coupled input switches
Xn1a S1A S1B VIN PW1 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=30.0 as=30.0 pd=101.2 ps=101.2
Xn1b S1B S1A VIN PW1 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=30.0 as=30.0 pd=101.2 ps=101.2

* boosted output switches
Xp1a MID ga1 S1A NW1 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30.0 as=30.0 pd=101.2 ps=101.2
Xp1b MID gb1 S1B NW1 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30.0 as=30.0 pd=101.2 ps=101.2

* gate boost capacitors
Xb1a ga1 GATE sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xb1b gb1 GATEN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate clamps to the stage output
Xk1a ga1 gb1 MID NW1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
Xk1b gb1 ga1 MID NW1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* stage 2 flying capacitors, 7 x 30 x 28.5 um
Xc2a1 S2A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2a2 S2A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2a3 S2A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2a4 S2A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2a5 S2A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2a6 S2A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2a7 S2A FLY sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2b1 S2B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2b2 S2B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2b3 S2B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2b4 S2B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2b5 S2B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2b6 S2B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5
Xc2b7 S2B FLYN sky130_fd_pr__cap_mim_m3_1 w=30 l=28.5

* cross-coupled input switches
Xn2a S2A S2B MID PW2 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=30.0 as=30.0 pd=101.2 ps=101.2
Xn2b S2B S2A MID PW2 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=30.0 as=30.0 pd=101.2 ps=101.2

* boosted output switches
Xp2a VOUT ga2 S2A NW2 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30.0 as=30.0 pd=101.2 ps=101.2
Xp2b VOUT gb2 S2B NW2 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30.0 as=30.0 pd=101.2 ps=101.2

* gate boost capacitors
Xb2a ga2 GATE sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xb2b gb2 GATEN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate clamps to the stage output
Xk2a ga2 gb2 VOUT NW2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
Xk2b gb2 ga2 VOUT NW2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* bottom-plate estimates, metal3 to substrate 12.37 aF/um2 and 40.99 aF/um,
* 7 plates of 30 x 28.5 um per flying bank, one 22 x 22 um per boost cap
Cbp_fly FLY VSS 215f
Cbp_flyn FLYN VSS 215f
Cbp_gate GATE VSS 19.2f
Cbp_gaten GATEN VSS 19.2f

* wire estimates, 100 um of metal2 per pumped node
Cw_s1a S1A VSS 6f
Cw_s1b S1B VSS 6f
Cw_s2a S2A VSS 6f
Cw_s2b S2B VSS 6f
Cw_mid MID VSS 10f

.ends cp_cell
