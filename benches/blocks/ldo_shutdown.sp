regulator, divider and comparator leakage with EN low
.include header.spice
.include ../../spice/ldo.spice
.include ../../spice/pgcomp.spice
.include ../../spice/fbdiv.spice

vdd VDD 0 {supply}
ven EN 0 0
vdrive DRIVE_EN 0 0
vref ref_src 0 1.2
rref ref_src VREF 2k
cpump VOUT 0 84p

xdiv VOUT FBD PGT 0 fbdiv
xldo VDD 0 VREF FBD EN PGOOD DRIVE_EN VPMP NBIAS ldo
xpg VDD 0 VREF PGT NBIAS EN PGOOD pgcomp

.control
set num_threads=1
save i(vdd) PGOOD VPMP
tran 1n 1u
meas tran ioff avg i(vdd) from=0.5u to=1u
meas tran pgmax max v(PGOOD) from=0.5u to=1u
let leak = -ioff
echo "shutdown current: $&leak A, PGOOD at most $&pgmax V"
.endc
.end
