HEMP VOUT as the flying equaliser switches on and off at 100 uA
.include ../spice/hemp_analog.spice
.include ramped_supplies.spice
.include running.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_step=1 iload_a=100u iload_b=100u

* VDD rises through the detector's rising trip and falls back through its
* falling trip at 0.05 V/us, the same at every corner, so the equaliser turns
* on and off once each during regulation. A faster ramp moves VOUT by itself
* (13 mV at 0.17 V/us with no equaliser at fast_hot), and HIGH follows the
* trip about 0.3 us late.
.param vdd_first=1.80 vdd_second=1.89 t_ramp1=0.8u t_ramp2=3.4u t_ramp=1.8u

xdut vdd 0 clk en vref vout fb fb pgood discharge drive_en ready clkseq hemp_analog
xsequencer vdd power_on clkseq en pgood discharge drive_en ready hemp_sequencer
xload vout hemp_load

* Limit the step to 100 ps, as in the loadstep deck, for the period averages.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd) v(pgood) v(xdut.xcore.high)
tran 2n 6.1u 0 100p
wrdata eqswitch.txt v(vout) v(vdd) v(pgood) v(xdut.xcore.high)
.endc
