HEMP READY with CLK stopped during regulation at 100 uA
.include ../spice/hemp_analog.spice
.include harness.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_en=100n t_off=1 t_step=1 iload_a=100u iload_b=100u

* CLK stops in its low phase once READY has been high for a few hundred ns at
* every corner, and stays low. VOUT then sinks at about 1.6 V/us.
.param t_clock_stop=2.515u

xdut vdd 0 clk en vref vout fb fb pgood discharge drive_en ready clkseq hemp_analog
xsequencer vdd power_on clkseq en pgood discharge drive_en ready hemp_sequencer
xload vout hemp_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(vout) v(pgood) v(ready)
tran 2n 3.6u
wrdata clockstop.txt v(clk) v(en) v(vout) v(pgood) v(ready)
.endc
