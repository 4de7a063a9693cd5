HEMP load step from 10 uA to 100 uA
.include ../spice/hemp_analog.spice
.include supplies.spice
.include running.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_step=2.2u iload_a=10u iload_b=100u

xdut vdd 0 clk en vref vout fb fb pgood discharge drive_en ready clkseq hemp_analog
xsequencer vdd power_on clkseq en pgood discharge drive_en ready hemp_sequencer
xload vout hemp_load

* The load steps once VOUT has settled at 10 uA, and the run holds the 5 us window after it.
* Limit the step to 100 ps, because with ngspice's own steps the undershoot at
* slow_cold read 2 mV high.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 2n 7.22u 0 100p
wrdata loadstep.txt v(vout)
.endc
