* HEMP bench harness started near regulation

* enable high from the start, through a kit buffer
ven en_in 0 {vdd}
xen_buffer en_in 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
cw_en en 0 10f

* clock, in the phase of the other benches
vclk clk_in 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
xclk_buffer clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* sequencer held in its pump state
* With EN high throughout, the sequencer leaves START within a few clocks and
* its DISCHARGE and DRIVE_EN then stay constant. Hold them, and READY, at those
* levels through its output cells. A co-simulated sequencer would cost four
* times the time points, because its bridges keep ngspice's step short.
.subckt hemp_sequencer vdd power_on clkseq en pgood discharge drive_en ready
vdischarge_in discharge_in 0 0
vdrive_in drive_in 0 {vdd}
vready_in ready_in 0 {vdd}
xcells vdd clkseq pgood discharge_in drive_in ready_in discharge drive_en ready hemp_sequencer_cells
.ends hemp_sequencer

.include outputs.spice

* Start VOUT at its nominal value and the pump's middle nodes between it and
* VPMP, and hold PGOOD low in the operating point only. The start-up amplifier
* then holds VPMP at its target there, about where the loop holds it at 100 uA,
* and that sets the main amplifier's output, the slowest node of the loop,
* through the devices of this corner. PGOOD rises as soon as the run starts,
* and the main amplifier takes over from that output. Holding the comparator's
* input low instead would rest on its trip point, which moves with the corner.
.param vout_start={vref*44/16} vpmp_start={vref*44/16/2.95}
.ic v(vout)={vout_start} v(pgood)=0
+ v(xdut.xpump.a_mid)={(vout_start+vpmp_start)/2} v(xdut.xpump.b_mid)={(vout_start+vpmp_start)/2}
