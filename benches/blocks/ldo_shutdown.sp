regulator, divider and comparator leakage with EN low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../spice/ldo.spice
.include ../../spice/pgcomp.spice
.include ../../spice/fbdiv.spice
.option temp=85

vdd VDD 0 1.98
ven EN 0 0
vref ref_src 0 1.2
rref ref_src VREF 2k
cpump VOUT 0 84p

xdiv VOUT FBD PGT 0 fbdiv
xldo VDD 0 VREF FBD EN PGOOD VPMP NBIAS ldo
xpg VDD 0 VREF PGT NBIAS EN PGOOD pgcomp

.control
set num_threads=1
save i(vdd) PGOOD VPMP
tran 1n 1u
meas tran ioff avg i(vdd) from=0.5u to=1u
meas tran pgmax max v(PGOOD) from=0.5u to=1u
let leak = -ioff
echo "shutdown current at ff, 1.98 V, 85 C: $&leak A, PGOOD at most $&pgmax V"
.endc
.end
