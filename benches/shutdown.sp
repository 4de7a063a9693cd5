HEMP shutdown current with EN low and CLK running
.include ../spice/hemp_analog.spice
.include harness.spice
.include ../spice/hemp_seq_gates.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_en=1 t_off=2 t_step=1 iload_a=100u iload_b=100u

xdut vdd 0 clk en vref vout fb fb pgood discharge drive_en ready clkseq hemp_analog
xload vout hemp_load

* The sequencer is the flow's gate netlist, so its leakage counts. EN stays
* low throughout, so the logic is static and needs no co-simulation.
xsequencer vdd 0 clkseq en pgood discharge drive_en ready hemp_seq_gates
cw_clkseq clkseq 0 15f
cw_pgood pgood 0 5f
cready ready 0 20f

* The mean is taken over 25 whole clock periods, once the start-up charge has gone.
.control
set num_threads=1
save i(vdd) v(vout)
tran 2n 1u
meas tran i_vdd avg i(vdd) from=0.5u to=1u
meas tran vout_off_v max v(vout) from=0.5u to=1u
let i_off_ua = -1e6 * i_vdd
print i_off_ua
.endc
