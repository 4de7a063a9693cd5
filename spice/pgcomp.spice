* power-good comparator
.subckt pgcomp VDD VSS VREF PGT NBIAS EN PGOOD

* tail, same W/L as the 4/2 bias reference
xtail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The divider's feed-forward capacitor makes PGT lead VOUT by about 350 ns
* on the wake-up ramp. The filter here is longer, about 500 ns, so that PGOOD,
* and with it the regulator's hand-over, comes once VOUT has nearly stopped
* ramping. An earlier hand-over left VOUT 3% low at slow_cold, from where it
* crept up with the divider's time constant.
xfilt_r PGT pgt_filt VSS sky130_fd_pr__res_high_po w=0.35 l=500
xfilt_c VSS pgt_filt VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
xin1 side1 pgt_filt tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 side2 VREF tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode loads
xload1 side1 side1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 side2 side2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cross-coupled pair sets the hysteresis. The 1:1 side puts the rising trip at
* PGT = VREF, the wide side sets the falling trip about 50 mV lower.
xcross1 side1 side2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross2 side2 side1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second stage
xout1 mid side1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout2 outb side2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink1 mid mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 outb mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold PGOOD low while disabled
xhold outb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
xinvp PGOOD outb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn PGOOD outb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pgcomp
