ldo loop gain and VPMP impedance on a pump stand-in
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/ldo.spice
.include ../../spice/pgcomp.spice
.include ../../spice/fbdiv.spice
.option temp=27

vdd VDD 0 1.8
ven EN 0 1.8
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
xldo VDD 0 VREF FBI EN PGOOD VPMP NBIAS ldo
xpg VDD 0 VREF PGT NBIAS EN PGOOD pgcomp

* start the operating point near regulation, past the start-up latch
.nodeset v(VOUT)=3.3 v(VPMP)=1.15 v(PGOOD)=1.6 v(xpg.outb)=0 v(xpg.side1)=0.5 v(xpg.side2)=1.6 v(xldo.boost)=0 v(xldo.gate)=0.6

.control
set num_threads=1
foreach load 0 10u 100u
  alter iload dc = $load
  alter vinj acmag = 1
  alter iz acmag = 0
  op
  let iquiet = -i(vdd) - @m.xldo.xpass.msky130_fd_pr__pfet_01v8[id]
  echo "load $load: bias, OTA and comparator draw $&iquiet A"
  echo "load $load: VOUT $&v(VOUT) VPMP $&v(VPMP) gate $&v(xldo.gate) PGOOD $&v(PGOOD) IDD $&i(vdd)"
  ac dec 40 10 100meg
  let loop = -v(FBD)/v(FBI)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac gain0 find loopdb at=10
  meas ac fc when loopdb=0
  meas ac phase find loopph at=fc
  let pm = 180 + phase
  echo "load $load: loop gain at 10 Hz $&gain0 dB, crossover $&fc Hz, phase margin $&pm deg"
  alter vinj acmag = 0
  alter iz acmag = 1
  ac dec 20 1k 10meg
  let zmag = mag(v(VPMP))
  meas ac z100k find zmag at=100k
  meas ac z1meg find zmag at=1meg
  meas ac zmax max zmag from=1k to=1meg
  echo "load $load: Z_VPMP 100 kHz $&z100k, 1 MHz $&z1meg, peak to 1 MHz $&zmax ohm"
end
.endc
.end
