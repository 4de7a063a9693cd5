* outstage discharge and leakage
.include header.spice
.include ../../spice/outstage.spice

* 60 pF from 3.3 V, gate driven to VDD
Xdis vdis dis 0 outstage
Cload vdis 0 20p
Vdis dis 0 PULSE(0 {supply} 100n 100p 100p 10u 20u)
.ic v(vdis)=3.3

.control
set num_threads=1
save v(vdis)
tran 1n 1.2u
meas tran t_discharge when v(vdis)=0.1 fall=1
let t_after_edge = t_discharge - 100n
print t_after_edge
.endc
.end
