* pump steady state at 110 uA
.include header.spice
.include ../../spice/pump.spice
.include ../../spice/outstage.spice

* supplies
Vvpmp vpmp 0 1.148
Vin vin vpmp 0
Vvdd vdd 0 {supply}

* flying clocks on the VPMP rail, cell B 5 ns late
Vfa afly 0 PULSE(0 1.148 5n 100p 100p 9.9n 20n)
Vfna aflyn 0 PULSE(1.148 0 5n 100p 100p 9.9n 20n)
Vfb bfly 0 PULSE(0 1.148 10n 100p 100p 9.9n 20n)
Vfnb bflyn 0 PULSE(1.148 0 10n 100p 100p 9.9n 20n)

* gate clocks on the VDD rail
Vga agate 0 PULSE({supply} 0 6n 100p 100p 7.8n 20n)
Vgna agaten 0 PULSE({supply} 0 16n 100p 100p 7.8n 20n)
Vgb bgate 0 PULSE({supply} 0 11n 100p 100p 7.8n 20n)
Vgnb bgaten 0 PULSE({supply} 0 21n 100p 100p 7.8n 20n)

Xpump vin afly aflyn agate agaten bfly bflyn bgate bgaten vout 0 pump
Xout vout 0 0 outstage
Cload vout 0 20p
Iload vout 0 110u

* start near regulation
.ic v(vout)=3.3 v(xpump.a_mid)=2.21 v(xpump.b_mid)=2.21

.control
set num_threads=1
save v(vout) v(xpump.a_mid) v(xpump.a_ga1) v(xpump.a_ga2) i(vin) @q.xpump.xqa1a.qsource[ic] @q.xpump.xqa2a.qsource[ic]
tran 50p 1.2u
meas tran vout_mean avg v(vout) from=0.8u to=1.2u
meas tran vout_max max v(vout) from=0.8u to=1.2u
meas tran vout_min min v(vout) from=0.8u to=1.2u
let ripple = vout_max - vout_min
meas tran ga1_low min v(xpump.a_ga1) from=0.8u to=1.2u
meas tran ga1_high max v(xpump.a_ga1) from=0.8u to=1.2u
meas tran mid_mean avg v(xpump.a_mid) from=0.8u to=1.2u
meas tran ga2_low min v(xpump.a_ga2) from=0.8u to=1.2u
meas tran ivin avg i(vin) from=0.8u to=1.2u
meas tran isub1 avg @q.xpump.xqa1a.qsource[ic] from=0.8u to=1.2u
meas tran isub2 avg @q.xpump.xqa2a.qsource[ic] from=0.8u to=1.2u

print ripple
.endc
.end
