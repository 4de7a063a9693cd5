* pump switch charge with its clock generator
.include header.spice
.include ../../spice/clkgen.spice
.include ../../spice/pump.spice
.include ../../spice/outstage.spice

* supplies, VPMP at its regulated value for 110 uA
Vvdd vdd 0 {supply}
Vvpmp vpmp 0 1.15

* clock through a 200 Ohm source, enables high
Vclk clk_source 0 pulse(0 {supply} 1n 100p 100p 9.9n 20n)
Rclk clk_source clk 200
Ven en 0 {supply}
Vdrive drive 0 {supply}
.csparam vd={supply}

* HIGH and READY, low for the first run and high for the second, which
* enable a flying equaliser where the clock generator has one
Veq equalise 0 0

Xclocks vdd vpmp 0 clk en drive equalise equalise clkseq afly aflyn agate agaten bfly bflyn bgate bgaten clkgen
Xpump vpmp afly aflyn agate agaten bfly bflyn bgate bgaten vout 0 pump
Xout vout 0 0 outstage
Cseq clkseq 0 20f
Cload vout 0 20p

* load and divider current
Iload vout 0 110u

* start near regulation
.ic v(vout)=3.3 v(xpump.a_mid)=2.21 v(xpump.b_mid)=2.21

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
+ @m.xpump.xpair.xa.xp1a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpump.xpair.xa.xp1a.msky130_fd_pr__pfet_g5v0d10v5[vds]
+ @m.xpump.xpair.xa.xp1b.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpump.xpair.xa.xp1b.msky130_fd_pr__pfet_g5v0d10v5[vds]
+ @m.xpump.xpair.xa.xp2a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpump.xpair.xa.xp2a.msky130_fd_pr__pfet_g5v0d10v5[vds]
+ @m.xpump.xpair.xa.xp2b.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpump.xpair.xa.xp2b.msky130_fd_pr__pfet_g5v0d10v5[vds]
+ @m.xpump.xpair.xb.xp1a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpump.xpair.xb.xp1a.msky130_fd_pr__pfet_g5v0d10v5[vds]
+ @m.xpump.xpair.xb.xp1b.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpump.xpair.xb.xp1b.msky130_fd_pr__pfet_g5v0d10v5[vds]
+ @m.xpump.xpair.xb.xp2a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpump.xpair.xb.xp2a.msky130_fd_pr__pfet_g5v0d10v5[vds]
+ @m.xpump.xpair.xb.xp2b.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpump.xpair.xb.xp2b.msky130_fd_pr__pfet_g5v0d10v5[vds]

* run once with HIGH and READY low and once with them high
let runs = 2
let run = 0
dowhile run < runs
if run eq 1
  alter veq = $&vd
end
tran 20p 1.2u
meas tran vout_mean avg v(vout) from=0.8u to=1.2u

* write switch currents for hemp.switches
* ngspice gives [id] of these devices as a magnitude and [vds] as the flying
* node less the stage output (pmos_sign.sp).
let id_a1a = @m.xpump.xpair.xa.xp1a.msky130_fd_pr__pfet_g5v0d10v5[id]
let vds_a1a = @m.xpump.xpair.xa.xp1a.msky130_fd_pr__pfet_g5v0d10v5[vds]
let id_a1b = @m.xpump.xpair.xa.xp1b.msky130_fd_pr__pfet_g5v0d10v5[id]
let vds_a1b = @m.xpump.xpair.xa.xp1b.msky130_fd_pr__pfet_g5v0d10v5[vds]
let id_a2a = @m.xpump.xpair.xa.xp2a.msky130_fd_pr__pfet_g5v0d10v5[id]
let vds_a2a = @m.xpump.xpair.xa.xp2a.msky130_fd_pr__pfet_g5v0d10v5[vds]
let id_a2b = @m.xpump.xpair.xa.xp2b.msky130_fd_pr__pfet_g5v0d10v5[id]
let vds_a2b = @m.xpump.xpair.xa.xp2b.msky130_fd_pr__pfet_g5v0d10v5[vds]
let id_b1a = @m.xpump.xpair.xb.xp1a.msky130_fd_pr__pfet_g5v0d10v5[id]
let vds_b1a = @m.xpump.xpair.xb.xp1a.msky130_fd_pr__pfet_g5v0d10v5[vds]
let id_b1b = @m.xpump.xpair.xb.xp1b.msky130_fd_pr__pfet_g5v0d10v5[id]
let vds_b1b = @m.xpump.xpair.xb.xp1b.msky130_fd_pr__pfet_g5v0d10v5[vds]
let id_b2a = @m.xpump.xpair.xb.xp2a.msky130_fd_pr__pfet_g5v0d10v5[id]
let vds_b2a = @m.xpump.xpair.xb.xp2a.msky130_fd_pr__pfet_g5v0d10v5[vds]
let id_b2b = @m.xpump.xpair.xb.xp2b.msky130_fd_pr__pfet_g5v0d10v5[id]
let vds_b2b = @m.xpump.xpair.xb.xp2b.msky130_fd_pr__pfet_g5v0d10v5[vds]
if run eq 0
  wrdata switches.txt id_a1a vds_a1a id_a1b vds_a1b id_a2a vds_a2a id_a2b vds_a2b
+ id_b1a vds_b1a id_b1b vds_b1b id_b2a vds_b2a id_b2b vds_b2b
else
  wrdata switches_equalised.txt id_a1a vds_a1a id_a1b vds_a1b id_a2a vds_a2a id_a2b vds_a2b
+ id_b1a vds_b1a id_b1b vds_b1b id_b2a vds_b2a id_b2b vds_b2b
end
let run = run + 1
end
.endc
.end
