HEMP regulator VPMP step on its pump load, for the model
.include ../../spice/ldo.spice
.include ../../spice/clkgen.spice
.include ../../spice/pump.spice
.include ../../spice/outstage.spice
.include ../../spice/fbdiv.spice

.param vdd=1.8 vref=1.2 vpmp_final=1.15 iload=100u t_en=100n t_drive=180n

* supply, reference, clock, EN and the sequencer's DRIVE_EN 80 ns later
vdd vdd 0 {vdd}
vref_source vref_in 0 {vref}
rref vref_in vref 2k
vclk clk_in 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
xclk_buffer clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
ven en 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
vdrive drive_en 0 pwl(0 0 {t_drive} 0 {t_drive+100p} {vdd})
cw_clkseq clkseq 0 15f

* PGOOD held low, so the start-up boost stays on as through a wake-up
vpgood pgood 0 0

* The outer loop is opened: FBI follows VPMP alone and sets it at vpmp_final,
* so the step shows the regulator's own slew and settling on its real load.
bfbi fbi 0 v = {vref} * v(vpmp) / {vpmp_final}

xldo vdd 0 vref fbi en pgood drive_en vpmp nbias ldo
xclkgen vdd vpmp 0 clk en drive_en 0 0 clkseq a_fly a_flyn a_gate a_gaten b_fly b_flyn b_gate b_gaten clkgen
xpump vpmp a_fly a_flyn a_gate a_gaten b_fly b_flyn b_gate b_gaten vout 0 pump
xout vout 0 0 outstage
xdiv vout fbd pgt 0 fbdiv
cload vout 0 20p
bload vout 0 i = {iload} * min(1, max(0, v(vout) / 0.2))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vpmp vout
tran 1n 2.1u
wrdata regulator.txt v(vpmp) v(vout)
.endc
.end
