ldo loop gain and VPMP impedance on a pump stand-in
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
iload VOUT 0 dc 10u

xdiv VOUT FBD PGT 0 fbdiv
vinj FBI FBD dc 0 ac 1
iz 0 VPMP dc 0 ac 0
xldo VDD 0 VREF FBI EN PGOOD DRIVE_EN VPMP NBIAS ldo
xpg VDD 0 VREF PGT NBIAS EN PGOOD pgcomp

* start the operating point near regulation, past the start-up latch
.nodeset v(VOUT)=3.3 v(VPMP)=1.15 v(PGOOD)=1.6 v(xpg.outb)=0 v(xpg.side1)=0.5 v(xpg.side2)=1.6 v(xldo.xcontrol.start)=0

.control
set num_threads=1
foreach load 0 10u 100u
  alter iload dc = $load
  alter vinj acmag = 1
  alter iz acmag = 0
  op
  let iquiet = -i(vdd) - @m.xldo.xinner.xpass.msky130_fd_pr__pfet_01v8[id]
  echo "load $load: regulator and comparator draw $&iquiet A besides the pass"
  echo "load $load: VOUT $&v(VOUT) VPMP $&v(VPMP) O $&v(xldo.xcontrol.o) VC $&v(xldo.vc) X $&v(xldo.x) PGOOD $&v(PGOOD) IDD $&i(vdd)"
  print @m.xldo.xinner.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xinner.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xldo.xinner.xpass.msky130_fd_pr__pfet_01v8[id]
  ac dec 40 10 100meg
  let loop = -v(FBD)/v(FBI)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac gain0 find loopdb at=10
  meas ac gain10k find loopdb at=10k
  meas ac gain100k find loopdb at=100k
  meas ac fc when loopdb=0
  meas ac phase find loopph at=fc
  let pm = 180 + phase
  echo "load $load: loop gain at 10 Hz $&gain0 dB, crossover $&fc Hz, phase margin $&pm deg"
  echo "load $load: loop gain at 10 kHz $&gain10k dB, at 100 kHz $&gain100k dB"
  alter vinj acmag = 0
  alter iz acmag = 1
  ac dec 20 1k 10meg
  let zmag = mag(v(VPMP))
  meas ac z10k find zmag at=10k
  meas ac z100k find zmag at=100k
  meas ac z300k find zmag at=300k
  meas ac z1meg find zmag at=1meg
  meas ac zmax max zmag from=1k to=1meg
  meas ac zpeak max zmag from=1k to=10meg
  echo "load $load: Z_VPMP 10 kHz $&z10k, 100 kHz $&z100k, 300 kHz $&z300k, 1 MHz $&z1meg ohm"
  echo "load $load: Z_VPMP peak $&zmax ohm to 1 MHz, $&zpeak ohm to 10 MHz"
  wrdata zvpmp_$load zmag
end
.endc
.end
