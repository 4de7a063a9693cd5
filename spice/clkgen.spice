* HEMP pump clock generator
.subckt clkgen VDD VPMP VSS CLK EN DRIVE_EN HIGH READY CLKSEQ A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN

* HIGH and READY are the enable of a flying equaliser, which this revision
* does not have, so they are left unconnected.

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

* output slices
Xsa VDD VPMP VSS xa A_FLY A_GATE clkgen_slice
Xsan VDD VPMP VSS xna A_FLYN A_GATEN clkgen_slice
Xsb VDD VPMP VSS xb B_FLY B_GATE clkgen_slice
Xsbn VDD VPMP VSS xnb B_FLYN B_GATEN clkgen_slice
.ends clkgen


* One flying clock and its gate clock
.subckt clkgen_slice VDD VPMP VSS S FLY GATE

* hold-off for the flying chain, long channels for delay
* It delays FLY against the gate clock's rise, which follows S directly.
* The nfets are longer than the pfets to centre the FLY/FLYN crossing.
Xp1 sb S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2 sb S VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xp3 sc sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp4 sc sb VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xp5 se sc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp6 se sc VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xp7 sd se VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp8 sd se VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flying chain on VPMP, taper about 5
* The far plate of each flying capacitor moves with the driven one, so the
* driver sees its plate and switch parasitics rather than 24 pF. The chain is
* a quarter of what 1.5 ns edges into 24 pF would need (VPMP table, 1.15 V,
* tt, fanout 16), because its own gate charge is drawn from VPMP every cycle.
* Wp/Wn of 4 roughly matches rise to fall, so the pair crosses near mid-swing.
* The two middle stages are at half that taper, because their gate charge,
* drawn from VPMP every cycle, cost more than the slower final edges.
Xf1 f1 sd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf2 f1 sd VPMP VPMP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xf3 f2 f1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf4 f2 f1 VPMP VPMP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xf5 f3 f2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xf6 f3 f2 VPMP VPMP sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=3.78 as=3.78 pd=15.4 ps=15.4
Xf7 FLY f3 VSS VSS sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=9.45 as=9.45 pd=38.5 ps=38.5
Xf8 FLY f3 VPMP VPMP sky130_fd_pr__pfet_01v8 w=140 l=0.15 ad=37.8 as=37.8 pd=154 ps=154
* wire load estimate, final stage gates
Cw_f3 f3 VSS 20f

* gate clock falls only once FLY is above the nfet threshold
* The pull-up follows S alone, so the gate clock rises as soon as S falls
* while FLY still has the whole chain delay to go.
Xg1 sn S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xg2 sn S sm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xg3 sm FLY VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak keeper while FLY is still low
Xg4 sn g1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate clock driver
* Sized for the 0.5 pF gate net of the extracted pair, with edges of 1 to 2 ns
* at slow_cold. The slower rise lets more charge flow back through the PMOS
* switches, which must stay under 1% of the 4.4 pC a period that they pass
* forward (0.24% at fast_hot).
Xg5 g1 sn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xg6 g1 sn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xg7 GATE g1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xg8 GATE g1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
