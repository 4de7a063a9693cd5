* outstage off leakage at fast_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../spice/outstage.spice
.temp 85

* VOUT held at 3.3 V, DISCHARGE low
Vout vout 0 3.3
Xoff vout 0 0 outstage

.control
set num_threads=1
save i(vout)
tran 1n 200n
meas tran ileak avg i(vout) from=100n to=200n
.endc
.end
