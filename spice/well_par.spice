* PMOS switch vertical PNPs
.subckt well_par D S W SUB ad=30 as=30

* The card is the kit's pnp_05v5 W0p68L0p68 at its typical values (dkbfpp,
* dkispp, sw_func_rdp and sw_nw_rs_mult at 1, mismatch terms at 0). Saturation
* and knee currents scale with emitter area over 0.68 x 0.68 um2, and the
* series resistances inversely. BF is kept, as the test-wafer fit of the
* charge-pump parasitics thesis (section 3.3.6) keeps it.
*
* CJE and CJC are zero because the MOSFET's own ad/pd junction already holds
* the p+ to n-well capacitance and nwell_par holds the n-well to substrate one.

* drain emitter
Qdrain SUB W D pnp_drain
.model pnp_drain pnp level=1 tref=30
+ is={1.39956e-18*ad/0.4624} ise={9.4936e-17*ad/0.4624} isc={1.2e-15*ad/0.4624}
+ ikf={3.3057e-5*ad/0.4624} ikr={4.3e-4*ad/0.4624} irb={0.027411*ad/0.4624}
+ bf=18.4123 br=0.2675 nf=1.028 nr=1 ne=1.6444 nc=1.003 vaf=152.06 var=4.3 nkf=0.5
+ rb={316.21*0.4624/ad} rbm={243.58*0.4624/ad} re={219*0.4624/ad} rc={531*0.4624/ad}
+ cje=0 cjc=0 cjs=0 fc=0.5 mje=0.3 mjc=0.24 vje=0.74 vjc=0.54
+ tf=6.15385e-10 tr=5e-8 ptf=0 vtf=1e-12 xtf=0
+ xti=1.1 xtb=2.2132 eg=1.2 tikf1=-0.0037823 tnf1=1.972e-6 tnf2=-8.8e-7

* source emitter
Qsource SUB W S pnp_source
.model pnp_source pnp level=1 tref=30
+ is={1.39956e-18*as/0.4624} ise={9.4936e-17*as/0.4624} isc={1.2e-15*as/0.4624}
+ ikf={3.3057e-5*as/0.4624} ikr={4.3e-4*as/0.4624} irb={0.027411*as/0.4624}
+ bf=18.4123 br=0.2675 nf=1.028 nr=1 ne=1.6444 nc=1.003 vaf=152.06 var=4.3 nkf=0.5
+ rb={316.21*0.4624/as} rbm={243.58*0.4624/as} re={219*0.4624/as} rc={531*0.4624/as}
+ cje=0 cjc=0 cjs=0 fc=0.5 mje=0.3 mjc=0.24 vje=0.74 vjc=0.54
+ tf=6.15385e-10 tr=5e-8 ptf=0 vtf=1e-12 xtf=0
+ xti=1.1 xtb=2.2132 eg=1.2 tikf1=-0.0037823 tnf1=1.972e-6 tnf2=-8.8e-7

.ends well_par
