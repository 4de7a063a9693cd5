ldo start-up loop gain with PGOOD low
.include header.spice
.include ../../spice/ldo.spice

vdd VDD 0 {supply}
ven EN 0 {supply}
vpg PGOOD 0 0
vdrive DRIVE_EN 0 {supply}
vref ref_src 0 1.2
rref ref_src VREF 2k

* VOUT near 3.0 V, as when the start-up amplifier holds VPMP before PGOOD
vfbi FBI 0 1.09

* regulator halves, with the loop broken at VC
* The dummy gate puts the load of M1 and its replica back on the driven side.
xcontrol VDD 0 VREF FBI EN PGOOD VPMP NBIAS vc_drive casc ldo_control
xinner VDD 0 EN DRIVE_EN vc_loop VPMP X X NBIAS casc boost ldo_follower
lbreak vc_drive vc_loop 1g
cinject inj vc_loop 1
vinj inj 0 dc 0 ac 1
xdummy vfold vc_drive vdummy vdummy sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
vdummy vdummy 0 1.15
vfold vfold 0 0.25
iload VPMP 0 dc 0

.control
set num_threads=1
op
let supply_level = v(VDD)
set supply_value = $&supply_level

* clocks held: no pump current, held-clock load on
alter vdrive dc = 0
foreach load 0
  alter iload dc = $load
  op
  alter vdummy dc = v(VPMP)
  op
  echo "held clocks: VPMP $&v(VPMP) tap $&v(xcontrol.tap) O $&v(xcontrol.o) VC $&v(vc_drive) BOOST $&v(boost)"
  ac dec 40 1k 1g
  let loop = -v(vc_drive)/v(vc_loop)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac gain0 find loopdb at=1k
  meas ac fc when loopdb=0
  meas ac phase find loopph at=fc
  let pm = 180 + phase
  echo "held clocks: start-up loop gain $&gain0 dB, crossover $&fc Hz, phase margin $&pm deg"
end

* clocks running
alter vdrive dc = $supply_value
foreach load 210u 520u
  alter iload dc = $load
  op
  alter vdummy dc = v(VPMP)
  op
  echo "load $load: VPMP $&v(VPMP) tap $&v(xcontrol.tap) O $&v(xcontrol.o) VC $&v(vc_drive) BOOST $&v(boost)"
  ac dec 40 1k 1g
  let loop = -v(vc_drive)/v(vc_loop)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac gain0 find loopdb at=1k
  meas ac fc when loopdb=0
  meas ac phase find loopph at=fc
  let pm = 180 + phase
  echo "load $load: start-up loop gain $&gain0 dB, crossover $&fc Hz, phase margin $&pm deg"
end
.endc
.end
