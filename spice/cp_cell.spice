* HEMP pump unit cell
.subckt cp_cell VIN FLY FLYN GATE GATEN VOUT MID S1A S1B S2A S2B NW1 NW2 PW1 PW2 VSS GA1 GB1 GA2 GB2

* Flying capacitors have their bottom plate (c1) on the clock, so the plate
* capacitance to substrate loads the driver and not the pumped node.
* Every switch and clamp is one finger, as drawn, with 0.29 um diffusion strips.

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
Xn1a S1A S1B VIN PW1 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
Xn1b S1B S1A VIN PW1 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* boosted output switches
Xp1a MID GA1 S1A NW1 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
Xp1b MID GB1 S1B NW1 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* gate boost capacitors
Xb1a GA1 GATE sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xb1b GB1 GATEN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate clamps to the stage output
Xk1a GA1 GB1 MID NW1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xk1b GB1 GA1 MID NW1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
Xn2a S2A S2B MID PW2 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
Xn2b S2B S2A MID PW2 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* boosted output switches
Xp2a VOUT GA2 S2A NW2 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
Xp2b VOUT GB2 S2B NW2 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* gate boost capacitors
Xb2a GA2 GATE sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xb2b GB2 GATEN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate clamps to the stage output
Xk2a GA2 GB2 VOUT NW2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xk2b GB2 GA2 VOUT NW2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Plate and wire capacitance to the substrate is not estimated here. It comes
* from the extracted pair, which every simulation uses, and a schematic-only run
* leaves it out. VSS is kept as the port of the drawn substrate tap.

.ends cp_cell
