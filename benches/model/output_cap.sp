HEMP output capacitance with the clocks held, for the model
.include ../../spice/clkgen.spice
.include ../../spice/pump.spice
.include ../../spice/outstage.spice
.include ../../spice/fbdiv.spice

.param vdd=1.8

* clocks held at their off levels, VPMP at its supply stand-in
vdd vdd 0 {vdd}
vclk clk 0 0
ven en 0 0
vpmp vpmp 0 1.1

xclkgen vdd vpmp 0 clk en en 0 0 clkseq a_fly a_flyn a_gate a_gaten b_fly b_flyn b_gate b_gaten clkgen
xpump vpmp a_fly a_flyn a_gate a_gaten b_fly b_flyn b_gate b_gaten vout 0 pump
xout vout 0 0 outstage
xdiv vout fbd pgt 0 fbdiv
cload vout 0 20p

* VOUT held at 3.3 V through a large resistor, probed by an AC current
vbias bias 0 3.3
rbias bias vout 100meg
iprobe 0 vout dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let cout_pf = imag(1 / v(vout)) / (2 * pi * 1meg) * 1e12
print cout_pf
.endc
.end
