* HEMP pump clock generator
.subckt clkgen VDD VPMP VSS CLK EN DRIVE_EN HIGH READY CLKSEQ A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN

* Every pfet_01v8 on the VDD rail has L of at least 0.2 um. At 0.15 um it
* leaks 44 nA/um at ff, 85 C, 1.98 V, against 7 pA/um at 0.2 um.

* sequencer clock, CLK on the bottom nfet so no node toggles with EN low
Xq1 seqn EN seqm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq2 seqm CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq3 seqn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq4 seqn EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 fF flop clock pin
Xq5 CLKSEQ seqn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq6 CLKSEQ seqn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive enable complement
Xe1 deb DRIVE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe2 deb DRIVE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load estimates
Cw_deb deb VSS 10f
Cw_de DRIVE_EN VSS 10f

* cell A phase, CLK AND DRIVE_EN
Xa1 xan DRIVE_EN xam VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2 xam CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa3 xan CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa4 xan DRIVE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa5 xa xan VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa6 xa xan VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
Cw_xa xa VSS 10f

* cell A opposite phase, NOT CLK AND DRIVE_EN
* Keep the deb pfet at the rail side. With the CLK pfet there instead, the
* node between them is recharged from VDD every cycle (23 nA in shutdown).
Xn1 xna CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 xna deb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 xnm deb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn4 xna CLK xnm VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
Cw_xna xna VSS 10f

* quarter-period delay, fed by its own inverter to keep xa and xna balanced
Xd1 dlin xan VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd2 dlin xan VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdelay VDD VSS vbn dlin xd clkgen_delay
* wire load estimate
Cw_xd xd VSS 10f

* starving bias, about 5 uA, off with DRIVE_EN low
* In shutdown vbn is pulled to VDD rather than to ground, so the delay line
* becomes a plain inverter chain and settles to a known state.
Xr1 VDD vr1 VSS sky130_fd_pr__res_high_po w=0.35 l=75
Xr2 vr1 vr2 VSS sky130_fd_pr__res_high_po w=0.35 l=75
Xr3 vr2 vbn VSS sky130_fd_pr__res_high_po w=0.35 l=75
Xb1 vbn vbn vbs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb2 vbs DRIVE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb3 vbn DRIVE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell B phase, gated again because the delay line holds state
Xc1 xbn DRIVE_EN xbm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc2 xbm xd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc3 xbn xd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc4 xbn DRIVE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc5 xb xbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc6 xb xbn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
Cw_xb xb VSS 10f

* cell B opposite phase
Xm1 xnb xd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm2 xnb deb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm3 xnbm deb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm4 xnb xd xnbm VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
Cw_xnb xnb VSS 10f

* equaliser request, HIGH AND READY AND DRIVE_EN, active low
* DRIVE_EN is in the gate so that the request is withdrawn whenever the
* enable flops are cleared, and nothing fights their clear.
Xh1 hrn HIGH h1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh2 h1 READY h2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh3 h2 DRIVE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh4 hrn HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh5 hrn READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh6 hrn DRIVE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output cells, each sampling the request on its own phase
Xca VDD VPMP VSS xa xna deb hrn A_FLY A_FLYN A_GATE A_GATEN clkgen_cell
Xcb VDD VPMP VSS xb xnb deb hrn B_FLY B_FLYN B_GATE B_GATEN clkgen_cell
.ends clkgen


* Clocks of one pump cell, with the flying equaliser
.subckt clkgen_cell VDD VPMP VSS PH PHN DEB HRN FLY FLYN GATE GATEN

* slices, each final pfet held off on the edge it rises on (RUNP) and each
* final nfet on the edge it falls on (RUNN)
Xs VDD VPMP VSS PH FLY GATE nu nd nsw relu tn tp sdx f2nx fpx clkgen_slice
Xsn VDD VPMP VSS PHN FLYN GATEN nd nu nsw reld tn tp sdy f2ny fpy clkgen_slice

* request synchroniser, two flops loading on the falling PH edge
* PH and PHN are the phase pair, so the flops need no clock inverter of their
* own. The enable changes just after PH falls, ahead of the hold-off chains,
* so no join starts or stops inside an edge, and the taps of the edge it arms
* first are then still low. The second flop gives the first a whole period to
* settle when the request changes near a PH edge.
Xe1 m1 HRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe2 m PHN m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe3 m PH m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe4 m2 HRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe5 m DEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe20 s3 m VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe21 n1 PH s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe22 n1 PHN s4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe23 s4 m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe24 n1 i1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe25 n1 i1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe26 i1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe27 i1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second flop
Xe28 m3 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe29 mm PHN m3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe30 mm PH m4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe31 m4 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe32 mm DEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe6 s1 mm VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xe7 ns PH s1 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xe8 ns PHN s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe9 s2 mm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe10 e ns VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe11 e ns VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* master keepers
* Without them the masters float while PH is low, which is where a deck's
* operating point starts, and the operating point fails.
Xe33 mi m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe34 mi m VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe35 m mi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe36 m mi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe37 mmi mm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe38 mmi mm VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe39 mm mmi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe40 mm mmi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper
Xe12 ns e VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe13 ns e VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* buffered complement, and the ties' own pair
Xe14 ne e VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xe15 ne e VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xe16 tn e VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe17 tn e VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xe18 tp tn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe19 tp tn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* next edge to join, q high for the rising PH edge
* cu ends a rising-edge join and cd a falling-edge one. The request low
* clears q, so the first join is on a falling PH edge.
Xq1 q1 ne VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq2 q2 cu q1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq3 q qb q2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq4 q ne VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq5 q cu VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xq6 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq7 q3 cd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq8 qb q q3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq9 qb cd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xq10 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the stopped stages for the rising PH edge
Xu1 nu e VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu2 nu q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu3 nu q u1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xu4 u1 e VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase tap past the hold-off, gated by the request
* q and qb are complementary whenever the request is on, and q is low
* whenever it is off, so each join gate and release is a NOR of this tap
* and latch outputs. The tap stays high with the request off.
Xu5 nsu sdx VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu6 nsu e VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu7 nsu sdx u2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xu8 u2 e VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* join once the drivers let go, until the comparator trips
* f2nx high turns FLY's final nfet off. FLYN's final pfet lets go through a
* chain of the same depth from the same phase edge, and the stack and the
* switch driver add a stage, so both final stages are off as the switch
* turns on. f2ny is high already, FLYN's nfet being held. Between edges one
* of the two final nfets is always on, so no state of the latch or the
* flops, an operating point's included, can join a driven pair.
Xu13 jnu gou VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu14 jnu ncu VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xu15 jnu f2nx u7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu10 u7 f2ny u5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu16 u5 ncu u6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu9 u6 gou VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator, cu rises as FLY comes within the offset of FLYN
* The wide device on the falling node and the half-size mirror output let
* the pair trip while FLY is still below FLYN. It is powered only while jnu
* is low. cu stays high after the join until the latch has flipped, so the
* join cannot start again.
Xu17 tu jnu VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xu18 ru FLY tu tu sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu19 cu FLYN tu tu sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xu20 ru ru VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xu21 cu ru VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu22 cu nsu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu23 cu qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* join armed past the hold-off, on the armed edge
Xu24 gu1 nsu VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xu25 gou qb gu1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xu27 gou nsu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu28 gou qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trip flag, low-threshold pull-down because cu swings only to about 1.3 V
Xu26 ncu cu VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu29 ncu cu VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* after the rising edge's join, turn the final pfet on until the edge ends
Xlu1 lu1 nsu VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlu2 relu q lu1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlu3 relu nsu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlu4 relu q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the stopped stages for the falling PH edge
Xd1 nd e VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd2 nd qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd3 nd qb d1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd4 d1 e VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase tap past the hold-off, gated by the request
Xd5 nsd sdy VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd6 nsd e VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd7 nsd sdy d2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd8 d2 e VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* join once the drivers let go, until the comparator trips
Xd13 jnd god VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd14 jnd ncd VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xd15 jnd f2ny d7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd10 d7 f2nx d5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd16 d5 ncd d6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd9 d6 god VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator, cd rises as FLYN comes within the offset of FLY
Xd17 td jnd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd18 rd FLYN td td sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd19 cd FLY td td sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xd20 rd rd VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xd21 cd rd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd22 cd nsd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd23 cd q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xd24 gd1 nsd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd25 god q gd1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd27 god nsd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd28 god q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd26 ncd cd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd29 ncd cd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* after the falling edge's join, turn the final pfet on until the edge ends
Xld1 ld1 nsd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld2 reld qb ld1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld3 reld nsd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xld4 reld qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* equalising switch
Xw1 sw jnu VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xw2 sw jnd VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xw3 sw jnu w1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xw4 w1 jnd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xw5 nsw sw VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw6 nsw sw VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsw FLY sw FLYN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.32 as=4.32 pd=17.6 ps=17.6
.ends clkgen_cell


* One flying clock and its gate clock
.subckt clkgen_slice VDD VPMP VSS S FLY GATE RUNP RUNN HOLD REL TIEN TIEP SD F2N FP

* hold-off for the flying chain, long channels for delay
* It delays FLY against the gate clock's rise, which follows S directly.
* The nfets are longer than the pfets to centre the FLY/FLYN crossing.
Xp1 sb S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2 sb S VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xp3 sc sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp4 sc sb VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xp5 se sc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp6 se sc VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xp7 SD se VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp8 SD se VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flying chain on VPMP, taper about 5
* The far plate of each flying capacitor moves with the driven one, so the
* driver sees its plate and switch parasitics rather than 24 pF. The chain is
* a quarter of what 1.5 ns edges into 24 pF would need (VPMP table, 1.15 V,
* tt, fanout 16), because its own gate charge is drawn from VPMP every cycle.
* Wp/Wn of 4 roughly matches rise to fall, so the pair crosses near mid-swing.
Xf1 f1p SD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf2 f1p SD VPMP VPMP sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xf3 f2p f1p VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xf4 f2p f1p VPMP VPMP sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
Xf6 FP f2p VPMP VPMP sky130_fd_pr__pfet_01v8 w=22.4 l=0.15 ad=6.048 as=6.048 pd=24.64 ps=24.64
Xf8 FLY FP VPMP VPMP sky130_fd_pr__pfet_01v8 w=140 l=0.15 ad=37.8 as=37.8 pd=154 ps=154

* copy of the chain for the pull-down of FP, first stage stopped while RUNP
* is low, which leaves FP floating high
Xf11 f1q SD fk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf12 f1q SD VPMP VPMP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf9 fk RUNP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf13 f2q f1q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf14 f2q f1q VPMP VPMP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xf5 FP f2q VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
* final pfet turned on from the VDD rail at the end of a join
Xf10 FP REL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* final nfet's chain, a quarter of the pfet's
Xn1 f1n SD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn2 f1n SD VPMP VPMP sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xn3 F2N f1n nk VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xn4 F2N f1n VPMP VPMP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xn5 fn F2N VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xn6 fn F2N VPMP VPMP sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xf7 FLY fn VSS VSS sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=9.45 as=9.45 pd=38.5 ps=38.5
* second stage stopped while RUNN is low, which holds the final nfet off
Xn7 nk RUNN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* final stage gates and the pull-down's inputs tied while the request is off
* With them tied the slice switches as the single chain did, and between
* edges the tied nodes are equal, so the ties open and close cleanly.
Xt1 FP TIEN fn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt2 FP TIEP fn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt3 f2p TIEN f2q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt4 f2p TIEP f2q VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire load estimates, final stage gates
Cw_fp FP VSS 16f
Cw_fn fn VSS 4f

* gate clock falls only once FLY is above the nfet threshold
* The pull-up follows S alone, so the gate clock rises as soon as S falls
* while FLY still has the whole chain delay to go.
Xg1 sn S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xg2 sn S sm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xg3 sm FLY VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak keeper while FLY is still low
Xg4 sn g1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate clock held off while the flying pair is joined
Xg9 sn HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate clock driver
* Sized from the VDD table (1.8 V, tt, fanout 16) for 1 ns edges into 2 pF,
* four times the 0.5 pF of a gate net in the extracted pair. Keep the pfets
* this wide: with half the width the slower rise let 0.0073 pC a period flow
* back through the PMOS switches at fast_hot, against 0.0046 pC.
Xg5 g1 sn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xg6 g1 sn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xg7 GATE g1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xg8 GATE g1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.2 ad=6.48 as=6.48 pd=26.4 ps=26.4
.ends clkgen_slice


* Starved delay of a quarter period
.subckt clkgen_delay VDD VSS VBN IN OUT

* Only the pull-downs are starved, so each input edge meets exactly one slow
* fall (n1 on a rising input, n4 on a falling one). Each slow fall is sensed
* by an inverter with a strong nfet and a weak pfet, whose threshold sits near
* the bias diode's VGS. The fall then lasts about C (VDD - VGS) / I, and with
* I = (VDD - VGS) / R the delay depends mainly on R C, much less on VDD.
Xs1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2 n1 IN s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs3 s1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trimmed for 5 ns at tt
Xk1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
Xs4 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs5 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs6 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs7 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second slow fall
Xt1 n4 n3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt2 n4 n3 s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3 s2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xk2 n4 VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
Xt4 n5 n4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt5 n5 n4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt6 OUT n5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt7 OUT n5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkgen_delay
