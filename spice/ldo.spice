* pump supply regulator
.subckt ldo VDD VSS VREF FBI EN PGOOD VPMP NBIAS

* enable and boost logic
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgp boost PGOOD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgn boost PGOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias, about 5 uA at 1.8 V
xbias_sw rtop enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_r rtop NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=230
xbias_ref NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_clr NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTA tail, 1:1 plus 3:1 boost while PGOOD low
xtail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_boost tail NBIAS boost_src VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtail_sw boost_src boost VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair is degenerated so that 5 uA of tail gives about 22 uS, which
* keeps the Miller capacitor small enough for the boosted slew.
xin1 mirror FBI deg1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin2 gate VREF deg2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdeg1 deg1 tail VSS sky130_fd_pr__res_high_po w=0.35 l=29.2
xdeg2 deg2 tail VSS sky130_fd_pr__res_high_po w=0.35 l=29.2

* OTA mirror
xmir1 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmir2 gate mirror VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pass device, wide for weak-inversion gm
xpass VPMP gate VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=0.5 ad=290 as=290 pd=2000.58 ps=2000.58

* Miller compensation with zero
xcomp_r gate comp VSS sky130_fd_pr__res_high_po w=1 l=5
xcomp_c1 comp VPMP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_c2 comp VPMP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_c3 comp VPMP sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Pass gate preset. The replica (1/200 of the pass) and a second diode set the
* gate of a one-way clamp that pulls the pass gate down to the replica's
* turn-on voltage on enable and lets the OTA take it lower.
xrep1 rep rep VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep2 rep_shift rep_shift rep VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep_sink rep_shift NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_up rep_shift EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp VSS rep_shift gate VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* disable state
xgate_up gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvpmp_dn VPMP enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VPMP decoupling, about 100 pF
xdecap1 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
xdecap2 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
xdecap3 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
xdecap4 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
xdecap5 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
xdecap6 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
xdecap7 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
xdecap8 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
xdecap9 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
xdecap10 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
xdecap11 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
xdecap12 VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58

.ends ldo
