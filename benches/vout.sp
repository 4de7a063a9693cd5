HEMP settled output at no load and at 100 uA
.include ../spice/hemp_analog.spice
.include supplies.spice
.include running.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_step=1.8u iload_a=100u iload_b=0

xdut vdd 0 clk en vref vout fb fb pgood discharge drive_en ready clkseq hemp_analog
xsequencer vdd power_on clkseq en pgood discharge drive_en ready hemp_sequencer
xload vout hemp_load

* Each figure is the mean of the last 10 clock periods before the step and
* before the end of the run, once VOUT has settled from its starting point
* and from the step. At 100 uA VOUT settles in 1.2 to 1.6 us, and at no load
* it takes about 2.2 us after the step. Limit the step to 150 ps, because with
* ngspice's own steps the means wandered by up to 6 mV from one set of periods
* to the next. At 150 ps the means lay within 0.52 mV of those at 100 ps, for
* 18% fewer iterations.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) @b.xload.bload[i]
tran 2n 4.05u 0 150p
let iload = @b.xload.bload[i]

wrdata vout.txt v(vout) iload
.endc
