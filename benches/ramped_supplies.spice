* HEMP bench supplies on a VDD ramp

* VDD and the bench's logic supply move together from vdd_first to
* vdd_second over t_ramp from t_ramp1, and back over t_ramp from t_ramp2.
vdd vdd 0 pwl(0 {vdd_first} {t_ramp1} {vdd_first} {t_ramp1+t_ramp} {vdd_second}
+ {t_ramp2} {vdd_second} {t_ramp2+t_ramp} {vdd_first})
vbench vbench 0 pwl(0 {vdd_first} {t_ramp1} {vdd_first} {t_ramp1+t_ramp} {vdd_second}
+ {t_ramp2} {vdd_second} {t_ramp2+t_ramp} {vdd_first})
vref_source vref_in 0 {vref}
rref vref_in vref 2k
