HEMP wake-up, regulation, READY and disable at 100 uA
.include ../spice/hemp_analog.spice
.include harness.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_en=100n t_off=3.65u t_step=1 iload_a=100u iload_b=100u

xdut vdd 0 clk en vref vout fb fb pgood discharge drive_en ready clkseq hemp_analog
xsequencer vdd power_on clkseq en pgood discharge drive_en ready hemp_sequencer
xload vout hemp_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(vout) v(pgood) v(ready) v(discharge) v(drive_en) v(xdut.vpmp)
tran 2n 4.35u
wrdata wake.txt v(en) v(vout) v(pgood) v(ready) v(discharge) v(drive_en) v(xdut.vpmp)
.endc
