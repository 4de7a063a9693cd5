ldo wake-up from enable on a pump stand-in
.include header.spice
.include ../../spice/ldo.spice
.include ../../spice/pgcomp.spice
.include ../../spice/fbdiv.spice

vdd VDD 0 {supply}
ven EN 0 pwl 0 0 100n 0 100.1n {supply}
vdrive DRIVE_EN 0 pwl 0 0 180n 0 180.1n {supply}
vref ref_src 0 1.2
rref ref_src VREF 2k

* Pump stand-in as in the loop bench. Its clocks start 80 ns after EN, it never
* returns charge, and its driver current scales with VPMP.
bopen open 0 v = time > 180n ? 2.96*v(VPMP) : 0
rpump open VOUT 950
cpump VOUT 0 84p
bpump VPMP 0 i = time > 180n ? max(3*(v(open)-v(VOUT))/950, 0) + 180u*v(VPMP)/1.15 : 0
iload VOUT 0 100u

xdiv VOUT FBD PGT 0 fbdiv
xldo VDD 0 VREF FBD EN PGOOD DRIVE_EN VPMP NBIAS ldo
xpg VDD 0 VREF PGT NBIAS EN PGOOD pgcomp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VOUT VPMP PGOOD xldo.x xldo.vc xldo.xcontrol.o xldo.boost
tran 1n 3.5u
wrdata ldo_wake.txt v(VPMP) v(VOUT) v(PGOOD) v(xldo.x) v(xldo.vc) v(xldo.xcontrol.o) v(xldo.boost)
meas tran vfinal avg v(VOUT) from=3u to=3.5u
meas tran pfinal avg v(VPMP) from=3u to=3.5u
meas tran t10 when v(VPMP)=0.1*pfinal rise=1
meas tran t90 when v(VPMP)=0.9*pfinal rise=1
let slew = 0.8*pfinal/(t90 - t10)
echo "VPMP final $&pfinal V, 10 to 90% slew $&slew V/s, 90% at $&t90 s"
meas tran pmax max v(VPMP) from=100n to=3u
meas tran pmin min v(VPMP) from=100n to=3u
meas tran vmax max v(VOUT) from=100n to=3u
meas tran t94 when v(VOUT)=0.94*vfinal rise=1
meas tran tpg when v(PGOOD)=0.9 rise=1
meas tran ppg find v(VPMP) when v(PGOOD)=0.5 rise=1
meas tran pmaxpg max v(VPMP) from=100n to=tpg
meas tran tlow when v(VOUT)=0.98*vfinal rise=last
let wake = tlow - 100n
echo "VOUT must stay under 1.02 x final: peak is checked below"
echo "VOUT final $&vfinal V, peak $&vmax V, VPMP peak $&pmax V, VPMP lowest $&pmin V"
echo "from EN: VOUT 94% at $&t94, PGOOD at $&tpg, within 2% for good after $&wake s"
echo "VPMP just before PGOOD $&ppg V, highest before PGOOD $&pmaxpg V"
.endc
.end
