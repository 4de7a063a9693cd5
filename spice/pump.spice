* HEMP charge pump with well ties

.include cp_cell.spice
.include cp_pair.spice
.include well_par.spice
.include nwell_par.spice

* Every isolated p-well is tied to its stage input and so is its deep n-well,
* so the p-well to deep n-well junction never forward-biases.
* The p-well ties are drawn straight to the stage input through the cell ports.
*
* Well figures come from the drawn pair. Each switch emitter is its 50 x 0.29 um
* diffusion strip, each clamp's 4 x 0.29 um. A PMOS n-well is 17.6 x 54 um, with
* tap rings on both long sides of every device 2.1 um apart, so 1.05 um of well
* over 115.5 um of tap. A deep n-well with its ring is 14.3 x 59.6 um, 6.6 um of
* well over its 59.6 um ring side.

.subckt pump VIN A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS

* stage-1 wells on MID, stage-2 wells on VOUT
Xpair VIN VOUT VSS A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN
+ a_mid a_s1a a_s1b a_s2a a_s2b a_nw1 a_nw2 VIN a_mid
+ b_mid b_s1a b_s1b b_s2a b_s2b b_nw1 b_nw2 VIN b_mid
+ a_ga1 a_gb1 a_ga2 a_gb2 b_ga1 b_gb1 b_ga2 b_gb2 cp_pair

* cell A switch PNPs
Xqa1a a_mid a_s1a a_nw1 VSS well_par ad=14.5 as=14.5
Xqa1b a_mid a_s1b a_nw1 VSS well_par ad=14.5 as=14.5
Xqa2a VOUT a_s2a a_nw2 VSS well_par ad=14.5 as=14.5
Xqa2b VOUT a_s2b a_nw2 VSS well_par ad=14.5 as=14.5

* cell A gate clamp PNPs
Xka1a a_ga1 a_mid a_nw1 VSS well_par ad=1.16 as=1.16
Xka1b a_gb1 a_mid a_nw1 VSS well_par ad=1.16 as=1.16
Xka2a a_ga2 VOUT a_nw2 VSS well_par ad=1.16 as=1.16
Xka2b a_gb2 VOUT a_nw2 VSS well_par ad=1.16 as=1.16

* cell A PMOS n-wells
Xwa1 a_nw1 a_mid VSS nwell_par area=950.4 perim=143.2 squares=0.009
Xwa2 a_nw2 VOUT VSS nwell_par area=950.4 perim=143.2 squares=0.009

* cell A deep n-wells, tied to their p-wells
Xda1 a_dnw1 VIN VSS nwell_par area=852.3 perim=147.8 squares=0.11 deep=1
Xda2 a_dnw2 a_mid VSS nwell_par area=852.3 perim=147.8 squares=0.11 deep=1

* cell B switch PNPs
Xqb1a b_mid b_s1a b_nw1 VSS well_par ad=14.5 as=14.5
Xqb1b b_mid b_s1b b_nw1 VSS well_par ad=14.5 as=14.5
Xqb2a VOUT b_s2a b_nw2 VSS well_par ad=14.5 as=14.5
Xqb2b VOUT b_s2b b_nw2 VSS well_par ad=14.5 as=14.5

* cell B gate clamp PNPs
Xkb1a b_ga1 b_mid b_nw1 VSS well_par ad=1.16 as=1.16
Xkb1b b_gb1 b_mid b_nw1 VSS well_par ad=1.16 as=1.16
Xkb2a b_ga2 VOUT b_nw2 VSS well_par ad=1.16 as=1.16
Xkb2b b_gb2 VOUT b_nw2 VSS well_par ad=1.16 as=1.16

* cell B PMOS n-wells
Xwb1 b_nw1 b_mid VSS nwell_par area=950.4 perim=143.2 squares=0.009
Xwb2 b_nw2 VOUT VSS nwell_par area=950.4 perim=143.2 squares=0.009

* cell B deep n-wells, tied to their p-wells
Xdb1 b_dnw1 VIN VSS nwell_par area=852.3 perim=147.8 squares=0.11 deep=1
Xdb2 b_dnw2 b_mid VSS nwell_par area=852.3 perim=147.8 squares=0.11 deep=1

.ends pump

.subckt pump_output VIN A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS

* every PMOS n-well on VOUT
Xpair VIN VOUT VSS A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN
+ a_mid a_s1a a_s1b a_s2a a_s2b a_nw1 a_nw2 VIN a_mid
+ b_mid b_s1a b_s1b b_s2a b_s2b b_nw1 b_nw2 VIN b_mid
+ a_ga1 a_gb1 a_ga2 a_gb2 b_ga1 b_gb1 b_ga2 b_gb2 cp_pair

* cell A switch PNPs
Xqa1a a_mid a_s1a a_nw1 VSS well_par ad=14.5 as=14.5
Xqa1b a_mid a_s1b a_nw1 VSS well_par ad=14.5 as=14.5
Xqa2a VOUT a_s2a a_nw2 VSS well_par ad=14.5 as=14.5
Xqa2b VOUT a_s2b a_nw2 VSS well_par ad=14.5 as=14.5

* cell A gate clamp PNPs
Xka1a a_ga1 a_mid a_nw1 VSS well_par ad=1.16 as=1.16
Xka1b a_gb1 a_mid a_nw1 VSS well_par ad=1.16 as=1.16
Xka2a a_ga2 VOUT a_nw2 VSS well_par ad=1.16 as=1.16
Xka2b a_gb2 VOUT a_nw2 VSS well_par ad=1.16 as=1.16

* cell A PMOS n-wells
Xwa1 a_nw1 VOUT VSS nwell_par area=950.4 perim=143.2 squares=0.009
Xwa2 a_nw2 VOUT VSS nwell_par area=950.4 perim=143.2 squares=0.009

* cell A deep n-wells, tied to their p-wells
Xda1 a_dnw1 VIN VSS nwell_par area=852.3 perim=147.8 squares=0.11 deep=1
Xda2 a_dnw2 a_mid VSS nwell_par area=852.3 perim=147.8 squares=0.11 deep=1

* cell B switch PNPs
Xqb1a b_mid b_s1a b_nw1 VSS well_par ad=14.5 as=14.5
Xqb1b b_mid b_s1b b_nw1 VSS well_par ad=14.5 as=14.5
Xqb2a VOUT b_s2a b_nw2 VSS well_par ad=14.5 as=14.5
Xqb2b VOUT b_s2b b_nw2 VSS well_par ad=14.5 as=14.5

* cell B gate clamp PNPs
Xkb1a b_ga1 b_mid b_nw1 VSS well_par ad=1.16 as=1.16
Xkb1b b_gb1 b_mid b_nw1 VSS well_par ad=1.16 as=1.16
Xkb2a b_ga2 VOUT b_nw2 VSS well_par ad=1.16 as=1.16
Xkb2b b_gb2 VOUT b_nw2 VSS well_par ad=1.16 as=1.16

* cell B PMOS n-wells
Xwb1 b_nw1 VOUT VSS nwell_par area=950.4 perim=143.2 squares=0.009
Xwb2 b_nw2 VOUT VSS nwell_par area=950.4 perim=143.2 squares=0.009

* cell B deep n-wells, tied to their p-wells
Xdb1 b_dnw1 VIN VSS nwell_par area=852.3 perim=147.8 squares=0.11 deep=1
Xdb2 b_dnw2 b_mid VSS nwell_par area=852.3 perim=147.8 squares=0.11 deep=1

.ends pump_output

.subckt pump_bare VIN A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS

* local ties, no well parasitics
Xpair VIN VOUT VSS A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN
+ a_mid a_s1a a_s1b a_s2a a_s2b a_mid VOUT VIN a_mid
+ b_mid b_s1a b_s1b b_s2a b_s2b b_mid VOUT VIN b_mid
+ a_ga1 a_gb1 a_ga2 a_gb2 b_ga1 b_gb1 b_ga2 b_gb2 cp_pair

.ends pump_bare

.subckt pump_output_bare VIN A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS

* output ties, no well parasitics
Xpair VIN VOUT VSS A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN
+ a_mid a_s1a a_s1b a_s2a a_s2b VOUT VOUT VIN a_mid
+ b_mid b_s1a b_s1b b_s2a b_s2b VOUT VOUT VIN b_mid
+ a_ga1 a_gb1 a_ga2 a_gb2 b_ga1 b_gb1 b_ga2 b_gb2 cp_pair

.ends pump_output_bare
