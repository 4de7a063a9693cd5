ldo load step 10 to 100 uA on a pump stand-in
.include header.spice
.include ../../spice/ldo.spice
.include ../../spice/pgcomp.spice
.include ../../spice/fbdiv.spice

vdd VDD 0 {supply}
ven EN 0 {supply}
vdrive DRIVE_EN 0 {supply}
vref ref_src 0 1.2
rref ref_src VREF 2k

* pump stand-in: 2.96 x VPMP behind Rout into 84 pF, draws 3 x I(out) + 180 uA from VPMP
epump open 0 VPMP 0 2.96
rpump open VOUT 950
cpump VOUT 0 84p
bpump VPMP 0 i = 3*(v(open)-v(VOUT))/950 + 180u
iload VOUT 0 pwl 0 10u 1u 10u 1.01u 100u 4u 100u 4.01u 10u

xdiv VOUT FBD PGT 0 fbdiv
xldo VDD 0 VREF FBD EN PGOOD DRIVE_EN VPMP NBIAS ldo
xpg VDD 0 VREF PGT NBIAS EN PGOOD pgcomp

.control
set num_threads=1
save VOUT VPMP PGOOD
tran 2n 7u
meas tran vlight avg v(VOUT) from=0.5u to=1u
meas tran vheavy avg v(VOUT) from=3.5u to=4u
meas tran vmin min v(VOUT) from=1u to=2u
meas tran vmax max v(VOUT) from=4u to=5u
meas tran pmin min v(VPMP) from=1u to=2u
meas tran pgmin min v(PGOOD) from=0.5u to=7u
let under = vlight - vmin
let over = vmax - vheavy
let band = 0.01*vheavy
echo "undershoot $&under V, overshoot on release $&over V, VPMP dip to $&pmin V, lowest PGOOD $&pgmin V"
meas tran tsettle when v(VOUT)=vheavy-0.033 rise=last from=1u to=4u
let settle = tsettle - 1u
echo "settled to 1% (33 mV) of the heavy level $&settle s after the step"
.endc
.end
