HEMP sequencer's gates on the CLKSEQ and PGOOD of the steady deck
.include ../spice/hemp_seq_gates.spice
.include ramped_supplies.spice

* defaults for runs by hand, as in the steady deck
.param vdd=1.8 vref=1.2
.param approach=0
.param vdd_first={vdd+approach} vdd_second={vdd} t_ramp1=0.2u t_ramp=0.5u t_ramp2=1

* hemp.steady adds vclkseq and vpgood before .end: piecewise-linear sources
* that replay CLKSEQ and PGOOD as the steady deck recorded them, within 2 mV.

* The gates sit on VDD, which moves as the steady deck's does, through a 0 V
* source that senses their current. Their EN input rises 2 ns into the run,
* which clears the flops, and they reach their ready state long before the
* window. Their outputs go to their wire loads.
ven_gates en_gates_in 0 pwl(0 0 2n 0 2.1n {vdd})
xen_gates_buffer en_gates_in 0 0 vbench vbench en_gates sky130_fd_sc_hd__buf_2
vsequencer vdd vdd_sequencer 0
xgates vdd_sequencer 0 clkseq en_gates pgood gates_discharge gates_drive_en gates_ready hemp_seq_gates
cw_gates_discharge gates_discharge 0 15f
cw_gates_drive_en gates_drive_en 0 15f
cw_gates_ready gates_ready 0 20f

* ngspice's own steps: the mean current over 20 clock periods is read from
* the charge of each edge, which its step control follows.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsequencer) v(gates_ready)
tran 2n 2.6u
let isequencer = i(vsequencer)
wrdata steady_gates.txt isequencer v(gates_ready)
.endc
