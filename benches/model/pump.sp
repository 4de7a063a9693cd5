HEMP pump pair at a held VPMP, for the model
.include ../../spice/clkgen.spice
.include ../../spice/pump.spice
.include ../../spice/outstage.spice
.include ../../spice/fbdiv.spice

.param vdd=1.8 vpmp=1.1 iload=100u vout_start=3.3

* supplies, clock through a kit buffer on the bench supply, enables high from the start
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
xclk_buffer clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
ven en 0 {vdd}
cw_clkseq clkseq 0 15f

* regulator stand-in, about its output impedance and decoupling
vpmp_source vpmp_in 0 {vpmp}
rpmp vpmp_in vpmp 50
cpmp vpmp 0 400p

xclkgen vdd vpmp 0 clk en en 0 0 clkseq a_fly a_flyn a_gate a_gaten b_fly b_flyn b_gate b_gaten clkgen
xpump vpmp a_fly a_flyn a_gate a_gaten b_fly b_flyn b_gate b_gaten vout 0 pump

* output: reservoir, divider, the 20 pF load and its current
xout vout 0 0 outstage
xdiv vout fbd pgt 0 fbdiv
cload vout 0 20p
iload vout 0 {iload}
.ic v(vout)={vout_start}

* With the 1 MOhm divider VOUT settles slowly at slow_cold, so the windows
* start 2.2 us in, where it moves under 3 mV across them.

.control
set num_threads=1
save vout vpmp vpmp_source#branch vdd#branch
tran 1n 3u
meas tran vout_early avg v(vout) from=2.2u to=2.6u
meas tran vout_late avg v(vout) from=2.6u to=3u
meas tran vpmp_mean avg v(vpmp) from=2.2u to=3u
meas tran ipmp_mean avg i(vpmp_source) from=2.2u to=3u
meas tran idd_mean avg i(vdd) from=2.2u to=3u
.endc
.end
