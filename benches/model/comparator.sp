HEMP power-good comparator trip points and delay, for the model
.include ../../spice/ldo.spice
.include ../../spice/pgcomp.spice

.param vdd=1.8 vref=1.2

* supply, reference and the regulator for the comparator's bias
vdd vdd 0 {vdd}
vref_source vref_in 0 {vref}
rref vref_in vref 2k
ven en 0 {vdd}
vfbi fbi 0 {vref}
rpmp vpmp 0 3.3k
xldo vdd 0 vref fbi en pgood en vpmp nbias ldo

* PGT through about the divider's source impedance, swept for the trip
* points and stepped 60 mV either side of VREF for the delay
vpgt pgt_in 0 dc 1.0 pwl(0 1.14 2u 1.14 2.001u 1.26)
rpgt pgt_in pgt 80k
xpg vdd 0 vref pgt nbias en pgood pgcomp

.control
set num_threads=1

* trip points, PGT swept up and then down
dc vpgt 1.0 1.3 0.2m
meas dc pgt_rise when v(pgood)=0.8 rise=1
dc vpgt 1.3 1.0 -0.2m
meas dc pgt_fall when v(pgood)=0.8 fall=1

* delay of PGOOD after the step
tran 2n 4u
meas tran pgood_at when v(pgood)=0.8 rise=1
let delay_ns = (pgood_at - 2.001e-6) * 1e9
print delay_ns
.endc
.end
