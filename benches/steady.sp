HEMP ripple, efficiency and supply power at 100 uA
.include ../spice/hemp_analog.spice
.include harness.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_en=100n t_off=1 t_step=1 iload_a=100u iload_b=100u

xdut vdd 0 clk en vref vout fb fb pgood discharge drive_en clkseq hemp_analog
xsequencer vdd power_on clkseq en pgood discharge drive_en ready hemp_sequencer
xload vout hemp_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vdd) @b.xload.bload[i]
+ @m.xdut.xpump.xpair.xa.xp1a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpump.xpair.xa.xp1b.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xpump.xpair.xa.xp2a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpump.xpair.xa.xp2b.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xpump.xpair.xb.xp1a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpump.xpair.xb.xp1b.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xpump.xpair.xb.xp2a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpump.xpair.xb.xp2b.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 2n 3u
let ivdd = -i(vdd)
let iload = @b.xload.bload[i]
* PMOS switch currents, positive when charge flows back from the stage output into its flying node
let back_a1a = @m.xdut.xpump.xpair.xa.xp1a.msky130_fd_pr__pfet_g5v0d10v5[id]
let back_a1b = @m.xdut.xpump.xpair.xa.xp1b.msky130_fd_pr__pfet_g5v0d10v5[id]
let back_a2a = @m.xdut.xpump.xpair.xa.xp2a.msky130_fd_pr__pfet_g5v0d10v5[id]
let back_a2b = @m.xdut.xpump.xpair.xa.xp2b.msky130_fd_pr__pfet_g5v0d10v5[id]
let back_b1a = @m.xdut.xpump.xpair.xb.xp1a.msky130_fd_pr__pfet_g5v0d10v5[id]
let back_b1b = @m.xdut.xpump.xpair.xb.xp1b.msky130_fd_pr__pfet_g5v0d10v5[id]
let back_b2a = @m.xdut.xpump.xpair.xb.xp2a.msky130_fd_pr__pfet_g5v0d10v5[id]
let back_b2b = @m.xdut.xpump.xpair.xb.xp2b.msky130_fd_pr__pfet_g5v0d10v5[id]
wrdata steady.txt v(vout) ivdd iload back_a1a back_a1b back_a2a back_a2b back_b1a back_b1b back_b2a back_b2b
.endc
