* pump supply regulator
.subckt ldo VDD VSS VREF FBI EN PGOOD VPMP NBIAS

* enable and boost logic
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkickp kick enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkickn kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgp boost PGOOD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgn boost PGOOD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The start-up mirror supply is cut one gate after the tails, from pg_late.
* Cut first, it leaves the pull-down alone for a moment and kicks VPMP up.
xlatep pg_late boost VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlaten pg_late boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias, about 5 uA at 1.8 V
xbias_sw rtop enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_r rtop NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=230
xbias_ref NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_clr NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTA tail, 1.7 uA
xtail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair and loads wide for weak inversion, to fit 1.62 V at slow_cold
xin1 load1 FBI tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin2 load2 VREF tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Both sides are mirrored to the pass gate, so that the output can swing to
* within 0.1 V of either rail. The pass gate sits near 0.5 V at slow_cold.
xload1 load1 load1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload2 load2 load2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsource gate load1 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xturn turn load2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xturn_n turn turn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink gate turn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device, wide for weak-inversion gm
xpass VPMP gate VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=0.5 ad=290 as=290 pd=2000.58 ps=2000.58

* Miller compensation with zero
xcomp_r gate comp VSS sky130_fd_pr__res_high_po w=1 l=5
xcomp_c1 comp VPMP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_c2 comp VPMP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp_c3 comp VPMP sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Pass gate preset. A 1/2400 replica of the pass, against a 0.13 uA sink,
* pulls the gate down until the pass carries about 300 uA, so VPMP has started
* before the pump clocks run. It only pulls down and is off once PGOOD is high.
xrep rep gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_sink rep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_clr rep enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_p preset rep VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_n preset rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_dn gate preset pre_a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_en pre_a EN pre_b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_pg pre_b boost VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start-up amplifier, on while PGOOD is low. It slews VPMP at about 3.4 V/us
* and holds it near 1.15 V, set by the 2:1 pair, so VOUT approaches its
* final value from below at no load. The degeneration is kept small, because
* the divider's feed-forward makes FBI lead VOUT on the ramp and the main
* amplifier then pushes the gate up, against the start-up target.
xsu_tail1 su_src1 NBIAS su_sw VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsu_tail2 su_src2 NBIAS su_sw VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsu_sw su_sw boost VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsu_in1 su_mirror VPMP su_src1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsu_in2 su_load VREF su_src2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsu_deg su_src1 su_src2 VSS sky130_fd_pr__res_high_po w=0.35 l=2

* mirror wide for headroom at 1.62 V
xsu_mir1 su_mirror su_mirror su_supply VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsu_mir2 gate su_mirror su_supply VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Turn the reference side around through an NMOS mirror, so that the pull-down
* can take the pass gate to 0.1 V, below the pair's own source.
xsu_load su_load su_load su_supply VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsu_turn su_turn su_load su_supply VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsu_turn_n su_turn su_turn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsu_sink gate su_turn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold the sink off after hand-over
xsu_turn_off su_turn pg_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The mirror's supply is switched rather than its gate pulled up, because a
* pulled-up mirror node feeds the pass gate backwards through the pair.
xsu_hdr su_supply pg_late VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* The preset pulls the Miller capacitor down while the VPMP decoupling is
* still depleted, which would drive VPMP about 0.1 V negative. An edge of the
* same charge from the enable is coupled in to cancel it.
xkick_c1 kick VPMP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xkick_c2 kick VPMP sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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
