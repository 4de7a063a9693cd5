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

* The sequencer's gates run in a deck of their own, steady_gates.sp, on the
* CLKSEQ and PGOOD that this deck records, because their 674 transistors made
* this deck take four times its CPU time. Their first cells, the kit clock gate
* on CLKSEQ and the input buffer on PGOOD, load those nets here as in silicon.
* They sit on the bench supply, so that their current is counted once, in the
* gates' deck.
xclkseq_load clkseq 0 0 0 vbench vbench clkseq_load_out sky130_fd_sc_hd__dlclkp_1
xpgood_load pgood 0 0 vbench vbench pgood_load_out sky130_fd_sc_hd__clkdlybuf4s15_1

* The figures are read over the last 20 clock periods, once VOUT has settled
* from its starting point. Limit the step to 50 ps, because ripple and supply
* charge are read edge by edge and ngspice's own steps of up to 2 ns between
* the clock edges put the ripple 1.2 mV high at tt.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vdd) @b.xload.bload[i] v(clkseq) v(pgood)
tran 2n 2.6u 0 50p
let ivdd = -i(vdd)
let iload = @b.xload.bload[i]

wrdata steady.txt v(vout) ivdd iload v(clkseq) v(pgood)
.endc
