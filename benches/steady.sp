HEMP ripple, efficiency and supply power at 100 uA
.include ../spice/hemp_analog.spice
.include ramped_supplies.spice
.include running.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_step=1 iload_a=100u iload_b=100u

* VDD is flat at vdd unless approach is set (--at approach=-0.08), in which
* case it comes to vdd from that far away between 0.2 and 0.7 us. That gives
* the supply detector a defined state inside its hysteresis.
.param approach=0
.param vdd_first={vdd+approach} vdd_second={vdd} t_ramp1=0.2u t_ramp=0.5u t_ramp2=1

xdut vdd 0 clk en vref vout fb fb pgood discharge drive_en ready clkseq hemp_analog
xsequencer vdd power_on clkseq en pgood discharge drive_en ready hemp_sequencer
xload vout hemp_load

* The figures are read over the last 20 clock periods, once VOUT has settled
* from its starting point. Limit the step to 100 ps, because ripple and supply
* charge are read edge by edge and ngspice's own steps of up to 2 ns between
* the clock edges put the ripple 1.2 mV high at tt.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vdd) @b.xload.bload[i]
tran 2n 2.6u 0 50p
let ivdd = -i(vdd)
let iload = @b.xload.bload[i]

wrdata steady.txt v(vout) ivdd iload
.endc
