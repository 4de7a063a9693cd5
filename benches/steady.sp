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

* sequencer's gates, on VDD and CLKSEQ as in silicon, so that their current counts
* The held output cells above drive the macro, and the gates' own outputs go to
* their wire loads. Their EN input rises 2 ns into the run, which clears the
* flops, and they reach their ready state long before the window.
.include ../spice/hemp_seq_gates.spice
ven_gates en_gates_in 0 pwl(0 0 2n 0 2.1n {vdd})
xen_gates_buffer en_gates_in 0 0 vbench vbench en_gates sky130_fd_sc_hd__buf_2
vsequencer vdd vdd_sequencer 0
xgates vdd_sequencer 0 clkseq en_gates pgood gates_discharge gates_drive_en gates_ready hemp_seq_gates
cw_gates_discharge gates_discharge 0 15f
cw_gates_drive_en gates_drive_en 0 15f
cw_gates_ready gates_ready 0 20f

* The figures are read over the last 20 clock periods, once VOUT has settled
* from its starting point. Limit the step to 50 ps, because ripple and supply
* charge are read edge by edge and ngspice's own steps of up to 2 ns between
* the clock edges put the ripple 1.2 mV high at tt.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vdd) @b.xload.bload[i] i(vsequencer) v(gates_ready)
tran 2n 2.6u 0 50p
let ivdd = -i(vdd)
let iload = @b.xload.bload[i]
let isequencer = i(vsequencer)

wrdata steady.txt v(vout) ivdd iload isequencer v(gates_ready)
.endc
