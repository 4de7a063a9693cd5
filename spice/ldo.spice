* pump supply regulator

* inner loop and pass device
* GATE is the pass gate, joined to X in the regulator. The inner-loop testbench
* keeps them apart to break the loop there.
.subckt ldo_follower VDD VSS EN DRIVE_EN VC VPMP X GATE NBIAS CASC BOOST

* M1, low threshold and wide, for a gm/ID near 15 at 15 to 30 uA
xm1 fold VC VPMP VPMP sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* fold sink Ib2, 4.5 times the bias, long for output resistance
xsink fold NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=18.0 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58

* cascode, wide so that its source sits near 0.25 V
xcasc X CASC fold VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror diode and pass, 1:80
xdiode X X VDD VDD sky130_fd_pr__pfet_01v8 w=4.375 l=0.5 ad=1.2687 as=1.2687 pd=9.33 ps=9.33
xpass VPMP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=350.0 l=0.5 ad=101.5 as=101.5 pd=700.58 ps=700.58

* Slew boost. A 1/8 replica of M1 pulls BOOST low while M1 conducts. When
* VPMP lags VC, M1 is cut off, BOOST rises and a sink on X of about 100 uA
* turns the pass fully on. VPMP then keeps up with O on the start-up ramp, so O
* does not wind up ahead of it and VPMP does not overshoot.
xrep_m1 rep VC VPMP VPMP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_diode rep rep VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_mirror BOOST rep VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_up BOOST VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_sw X BOOST boost_a VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xboost_sink boost_a NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Load VPMP with about 200 uA while the pump clocks are held, so that the
* mirror diode keeps enough current for the X pole.
xheld_inp drive_b DRIVE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xheld_inn drive_b DRIVE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xheld_r VPMP held_a VSS sky130_fd_pr__res_high_po w=0.35 l=4.5
xheld_en held_a EN held_b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xheld_dr held_b drive_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VPMP decoupling, about 450 pF
* 52 nfet gates of 100 um by 10 um in parallel. One instance with m=52, so that
* ngspice evaluates the model once; mult=52 gives the bank its mismatch.
xdecap VSS VPMP VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58 mult=52 m=52

.ends ldo_follower

.subckt ldo_control VDD VSS VREF FBI EN PGOOD VPMP NBIAS VC casc

* enable, and start = EN and not PGOOD
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_p1 start_a PGOOD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_p2 start enb start_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_n1 start PGOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_n2 start enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias, about 5 uA at 1.8 V
* The string is tapped 50 kOhm above NBIAS for the cascode gate, which puts the
* fold node near 0.25 V at no extra current.
xbias_sw rtop enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_r1 rtop casc VSS sky130_fd_pr__res_high_po w=0.35 l=180
xbias_r2 casc NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=50
xbias_ref NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_clr NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* main amplifier, five transistors
* tail 2.5 uA, long for output resistance
xtail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pair 20/1, weak inversion for gm and offset
xin_ref mirror VREF tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_fb O FBI tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Low-threshold mirror keeps the pair's drains above the tail at 1.62 V and
* -40 C. It is 2 um long to hold its leakage to O in shutdown under 20 nA.
xmir_d mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir_o O mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* outer-loop dominant pole, about 8 pF
xco1 O VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xco2 O VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* level shift VC = O - Vgs, 2 uA sink
* The follower sits in its own p-well over deep n-well, with its body on VC.
* With its body on VSS, O came within 0.11 V of VDD at ff, 1.62 V and 85 C,
* and the OTA's mirror lost its gain there. Its well junctions are not
* modelled, as for the regulator's other wells.
xshift VDD O VC VC sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshift_sink VC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=3 ad=0.696 as=0.696 pd=5.18 ps=5.18

* start-up target, 0.98 VREF
xtap_r1 VREF tap VSS sky130_fd_pr__res_high_po w=0.35 l=20
xtap_r2 tap tap_a VSS sky130_fd_pr__res_high_po w=0.35 l=320
xtap_r3 tap_a tap_b VSS sky130_fd_pr__res_high_po w=0.35 l=320
xtap_r4 tap_b tap_c VSS sky130_fd_pr__res_high_po w=0.35 l=320
xtap_sw tap_c start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start-up amplifier, on while PGOOD is low. Its 60 uA tail slews O at about
* 7 V/us, and its degeneration keeps its loop under the inner one.

xsu_tail1 su_src1 NBIAS su_sw VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsu_tail2 su_src2 NBIAS su_sw VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsu_sw su_sw start VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsu_in_ref su_mirror tap su_src1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsu_in_fb O VPMP su_src2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsu_deg su_src1 su_src2 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xsu_mir_d su_mirror su_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsu_mir_o O su_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsu_off su_mirror start VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull the pair's sources to VDD once PGOOD is high. Left floating, they charge
* slowly through the pair and draw a decaying current from O for microseconds.
xsu_off1 su_src1 start VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_off2 su_src2 start VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable state
xo_dn O enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvc_dn VC enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ldo_control

.subckt ldo VDD VSS VREF FBI EN PGOOD DRIVE_EN VPMP NBIAS
xcontrol VDD VSS VREF FBI EN PGOOD VPMP NBIAS VC casc ldo_control
xinner VDD VSS EN DRIVE_EN VC VPMP X X NBIAS casc boost ldo_follower

* disable state
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_up X EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvpmp_dn VPMP enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ldo
