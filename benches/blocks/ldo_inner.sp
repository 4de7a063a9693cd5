ldo inner loop gain and load step with the outer loop held
.include header.spice
.include ../../spice/ldo.spice

vdd VDD 0 {supply}
ven EN 0 {supply}
vpg PGOOD 0 {supply}
vdrive DRIVE_EN 0 {supply}
vref ref_src 0 1.2
rref ref_src VREF 2k
vfbi FBI 0 1.2

* bias from a whole regulator, whose own VPMP sits on a source
xldo VDD 0 VREF FBI EN PGOOD DRIVE_EN vpmp_bias NBIAS ldo
vpmp_bias vpmp_bias 0 1.17

* follower with the loop broken between X and the pass gate
* The dummy pass puts the gate's load back on X.
.param passw=350
vcas casc 0 0.9
vc VC 0 0.7
xopen VDD 0 EN DRIVE_EN VC VPMP X GATE NBIAS casc boost_open ldo_follower
lbreak X GATE 1g
cinject inj GATE 1
vinj inj 0 dc 0 ac 1
xdummy vdummy X VDD VDD sky130_fd_pr__pfet_01v8 w={passw} l=0.5 ad={0.29*passw} as={0.29*passw} pd={2*passw+0.58} ps={2*passw+0.58}
vdummy vdummy 0 1.17
iload VPMP 0 dc 0

* closed follower for the 0 to 520 uA step
xclosed VDD 0 EN DRIVE_EN VC vpmp_step xs xs NBIAS casc boost_closed ldo_follower
istep vpmp_step 0 pwl 0 0 1u 0 1.01u 520u

.control
set num_threads=1
save all
op
let ccas = v(xldo.casc)
alter vcas dc = ccas
let supply_level = v(VDD)
set supply_value = $&supply_level
echo "NBIAS $&v(NBIAS) V, cascode gate $&ccas V"

* set VC so that VPMP sits at 1.17 V with no load
foreach pass 1 2 3
  op
  let vcnew = v(VC) + 1.17 - v(VPMP)
  alter vc dc = vcnew
end

* clocks held: no pump current, held-clock load on
alter vdrive dc = 0
alter iload dc = 0
op
alter vdummy dc = v(VPMP)
op
echo "load held: VPMP $&v(VPMP) VC $&v(VC) X $&v(X) fold $&v(xopen.fold)"
print @m.xopen.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xopen.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xopen.xpass.msky130_fd_pr__pfet_01v8[id] @m.xopen.xcasc.msky130_fd_pr__nfet_01v8[id] @m.xopen.xcasc.msky130_fd_pr__nfet_01v8[vds] @m.xopen.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xopen.xpass.msky130_fd_pr__pfet_01v8[vds]
ac dec 40 1k 1g
let loop = -v(X)/v(GATE)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac gain0 find loopdb at=1k
meas ac fc when loopdb=0
meas ac phase find loopph at=fc
let pm = 180 + phase
echo "load held: inner loop gain $&gain0 dB, crossover $&fc Hz, phase margin $&pm deg"

* clocks running
alter vdrive dc = $supply_value
foreach load 210u 520u
  alter iload dc = $load
  op
  alter vdummy dc = v(VPMP)
  op
  echo "load $load: VPMP $&v(VPMP) VC $&v(VC) X $&v(X) fold $&v(xopen.fold)"
  print @m.xopen.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xopen.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xopen.xpass.msky130_fd_pr__pfet_01v8[id] @m.xopen.xcasc.msky130_fd_pr__nfet_01v8[id] @m.xopen.xcasc.msky130_fd_pr__nfet_01v8[vds] @m.xopen.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xopen.xpass.msky130_fd_pr__pfet_01v8[vds]
  ac dec 40 1k 1g
  let loop = -v(X)/v(GATE)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac gain0 find loopdb at=1k
  meas ac fc when loopdb=0
  meas ac phase find loopph at=fc
  let pm = 180 + phase
  echo "load $load: inner loop gain $&gain0 dB, crossover $&fc Hz, phase margin $&pm deg"
end

* close the broken loop too, so that the step run needs no huge L and C
alter lbreak = 1n
alter cinject = 1f
tran 1n 3u
meas tran pstart avg v(vpmp_step) from=0.8u to=1u
meas tran pend avg v(vpmp_step) from=2.5u to=3u
meas tran pmin min v(vpmp_step) from=1u to=3u
let dip = pstart - pmin
echo "step 0 to 520 uA: VPMP $&pstart to $&pend V, dip $&dip V"
.endc
.end
