* switch junction capacitance check
.include header.spice

* same switch with and without drain junction, both off
Vstep step 0 PULSE(0 1.2 1n 100p 100p 50n 100n)
Rj step dj 10k
Rn step dn 10k
Xwith dj 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
Xwithout dn 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=0 as=0 pd=0 ps=0

.control
set num_threads=1
save v(dj) v(dn)
tran 10p 30n
meas tran tj when v(dj)=0.76 rise=1
meas tran tn when v(dn)=0.76 rise=1
let cj_fF = (tj - 1n) / 10k * 1e15
let cn_fF = (tn - 1n) / 10k * 1e15
print cj_fF cn_fF
.endc
.end
