* HEMP output reservoir and discharge
.subckt outstage VOUT DISCHARGE VSS

* reservoir, 23 x 1.74 pF
* The bottom plate (c1) sits on VSS, so its substrate capacitance is shorted.
Xr1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr17 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr18 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr19 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr20 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr21 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr22 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29
Xr23 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29

* discharge switch
* L = 1 um keeps the off leakage low at 85 C. 60 pF from 3.3 V reaches
* 0.1 V in 0.58 us with 1.62 V on the gate at slow_cold.
Xdis VOUT DISCHARGE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=22.4 ps=22.4

* wire estimate, 200 um of metal3
Cw_vout VOUT VSS 10f

.ends outstage
