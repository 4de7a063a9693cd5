HEMP load step from 10 uA to 100 uA with the equaliser on, VDD just above the detector's falling trip
.include ../spice/hemp_analog.spice
.include ramped_supplies.spice
.include running.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_step=3.7u iload_a=10u iload_b=100u

* VDD starts at 1.98 V, where the detector is high and the equaliser runs, and
* comes down over 1 us to 10 mV above the detector's falling trip at slow_cold
* (1.831 V in vdet_trip).
.param vdd_first=1.98 vdd_second=1.841 t_ramp1=1u t_ramp2=1 t_ramp=1u

xdut vdd 0 clk en vref vout fb fb pgood discharge drive_en ready clkseq hemp_analog
xsequencer vdd power_on clkseq en pgood discharge drive_en ready hemp_sequencer
xload vout hemp_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd) v(xdut.xcore.high)
tran 2n 8.72u 0 100p
wrdata loadstep.txt v(vout) v(vdd) v(xdut.xcore.high)
.endc
