* outstage off leakage
.include header.spice
.include ../../spice/outstage.spice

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
