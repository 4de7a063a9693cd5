HEMP settled output at no load and at 100 uA
.include ../spice/hemp_analog.spice
.include harness.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_en=100n t_off=1 t_step=2.5u iload_a=0 iload_b=100u

xdut vdd 0 clk en vref vout fb fb pgood discharge drive_en clkseq hemp_analog
xsequencer vdd power_on clkseq en pgood discharge drive_en ready hemp_sequencer
xload vout hemp_load

* Each mean is taken over 25 whole clock periods, after the wake-up and after the step.
* At slow_cold both windows read within 4 mV of the value that VOUT settles to
* 2 us later, a fifteenth of the 3% window.
.control
set num_threads=1
save v(vout)
tran 2n 4.5u
meas tran vout_0ua_v avg v(vout) from=2.0u to=2.5u
meas tran vout_100ua_v avg v(vout) from=4.0u to=4.5u
.endc
