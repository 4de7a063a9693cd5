pgcomp thresholds and decision time
.include header.spice
.include ../../spice/pgcomp.spice

vdd VDD 0 {supply}
ven EN 0 pwl 0 0 0.5u 0 0.5001u {supply}
vref ref_src 0 1.2
rref ref_src VREF 2k

* bias reference as in the regulator, 5 uA into W/L = 4/2
ibias VDD NBIAS 5u
xref NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow triangle for the trip points, then fast steps for the delay
vpgt PGT 0 pwl 0 1.25 0.5u 1.25 1u 1.1 11u 1.3 21u 1.1 22u 1.1 22.0001u 1.25 23u 1.25 23.0001u 1.1 24u 1.1
xpg VDD 0 VREF PGT NBIAS EN PGOOD pgcomp

.control
set num_threads=1
save PGT PGOOD i(vdd)
tran 1n 24u
meas tran pgen max v(PGOOD) from=0 to=0.5u
meas tran trise when v(PGOOD)=0.9 rise=1 from=1u to=21u
meas tran tfall when v(PGOOD)=0.9 fall=1 from=11u to=21u
meas tran vrise find v(PGT) at=trise
meas tran vfall find v(PGT) at=tfall
let outrise = vrise*44/17
let outfall = vfall*44/17
let hyst = vrise - vfall
echo "PGOOD while disabled (PGT high) peaks at $&pgen V"
echo "PGOOD rises at PGT $&vrise V (VOUT $&outrise V), falls at PGT $&vfall V (VOUT $&outfall V), hysteresis $&hyst V"
meas tran tup when v(PGOOD)=0.9 rise=1 from=22u to=23u
meas tran tdn when v(PGOOD)=0.9 fall=1 from=23u to=24u
let dup = tup - 22u
let ddn = tdn - 23u
echo "decision time for a 50 mV overdrive: rising $&dup s, falling $&ddn s"
meas tran idd avg i(vdd) from=20u to=21u
let icomp = -idd - 5u
echo "comparator supply current $&icomp A"
.endc
.end
