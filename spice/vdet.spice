* supply detector
.subckt vdet VDD VSS VREF EN HIGH

* enable buffers
xenb_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbuf_p enbuf enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbuf_n enbuf enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The divider hangs from VDD through this switch, so with EN low its taps sit
* at VSS and on EN rising the tap comes up from below. A divider that is still
* settling can then only delay HIGH, never raise it early. The switch's
* 2.2 kOhm moves the trip up by 1.6 mV.
xdiv_sw divtop enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Divider, 32 units of 86 kOhm (0.70 uA at 1.86 V). The tap has 20 units below
* it and 11 above, so HIGH rises at 31/20 VREF = 1.860 V. The lowest unit is
* shorted while HIGH is low and joins the string while HIGH is high, which
* moves the falling trip to 32/21 VREF = 1.829 V. Shorter units would settle
* faster but draw more, and the string's own RC already sets the ready delay.
xunit1 divtop top1 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit2 top1 top2 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit3 top2 top3 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit4 top3 top4 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit5 top4 top5 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit6 top5 top6 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit7 top6 top7 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit8 top7 top8 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit9 top8 top9 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit10 top9 top10 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit11 top10 tap VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit12 tap bot1 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit13 bot1 bot2 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit14 bot2 bot3 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit15 bot3 bot4 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit16 bot4 bot5 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit17 bot5 bot6 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit18 bot6 bot7 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit19 bot7 bot8 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit20 bot8 bot9 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit21 bot9 bot10 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit22 bot10 bot11 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit23 bot11 bot12 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit24 bot12 bot13 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit25 bot13 bot14 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit26 bot14 bot15 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit27 bot15 bot16 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit28 bot16 bot17 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit29 bot17 bot18 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit30 bot18 bot19 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit31 bot19 hys VSS sky130_fd_pr__res_high_po w=0.35 l=85
xunit32 hys VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85
xhys_sw hys highb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, weak inversion, 1.2 mV of Vt mismatch each
xin1 side1 tap tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 side2 VREF tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tail of 0.2 uA, set by the tail's own voltage (VREF less one gate-source
* drop) across 2.8 MOhm, so the block needs no bias input. The switch sits
* above the resistor so that the resistor's parasitic capacitance is not
* charged slowly through the pair while EN is low.
xtail_sw tail EN tailr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_r tailr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2800

* Low-threshold mirror, long and narrow so that it runs in strong inversion.
* The standard pfet_01v8 leaves no headroom for the pair at ss, -40 C and
* 1.83 V. The low-threshold device's 10.9 mV um of Vt mismatch then reaches
* the input reduced about fourfold.
xload side2 side2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmirror side1 side2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Second stage. The sink copies half of the VREF side's current, so it pulls
* out low only while VDD is under the trip and draws nothing above it.
xcopy nb side2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcopy_n nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink out nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout out side1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold side1 high and out low until ready. Released earlier, side1 can fall
* while the mirror is still coming up, and HIGH then latches high through the
* hysteresis with VDD inside the band.
xhold1 side1 ready VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2 side2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_out out rcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ready delay, 1 MOhm into about 1 pF, reset as soon as EN falls. The pfet,
* its well at VSS, works in accumulation and holds its capacitance over
* corners, so the delay follows the divider's settling, which is mostly the
* poly string's own RC. An nfet in inversion gave only 1.2 times the
* divider's settling time at ss, -40 C.
xdel_r enbuf rc VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xdel_c VSS rc VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdel_rst rc enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdy1_p rcb rc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdy1_n rcb rc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdy2_p ready rcb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdy2_n ready rcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HIGH = out AND ready AND EN
xnand_p1 highb out VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_p2 highb ready VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_p3 highb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_n1 highb out nand1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_n2 nand1 ready nand2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_n3 nand2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_p HIGH highb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_n HIGH highb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends vdet
