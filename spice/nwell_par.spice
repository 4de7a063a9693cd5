* Well resistance and junction
.subckt nwell_par W TAP SUB area=1600 perim=200 squares=0.125 deep=0

* tap resistance estimate
* The kit's n-well sheet resistance is 1700 Ohm/sq. The default well is 20 x 80 um
* with taps along both long sides, 10 um of well over 80 um of tap (0.125 sq).
* The kit gives no deep n-well sheet figure, so a deep well uses the same value
* through its n-well ring.
Rwell TAP W {1700*squares}

* junction to substrate
* A plain n-well uses a copy of the kit's legacy ps2nw card (typical area and
* perimeter factors 0.98286 and 0.98954), which the combined library lacks.
* A deep n-well uses the kit's ps2dn subcircuit. The unused junction gets zero area.
Dnwell SUB W nwell_sub area={(1-deep)*area} pj={(1-deep)*perim}
Xdnwell SUB W sky130_fd_pr__model__parasitic__diode_ps2dn area={deep*area} perim={deep*perim}

.model nwell_sub d level=3 tlevc=1 area=1e12
+ cj={8.998e-5*1e-12} mj=0.4509 pb=0.5348
+ cjsw={5.761e-10*1e-6} mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ js=4.21e-18 jsw=4.94e-18 n=1.0791 rs=900 ik={2.08e-9/1e-12} ikr=0
+ bv=16.848 ibv=0.00106 trs=0 eg=1.17 xti=5.2 tref=30
+ tcv=0 gap1=0.000473 gap2=1110

.ends nwell_par
