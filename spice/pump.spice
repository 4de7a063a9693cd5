* HEMP charge pump with well ties

.include cp_cell.spice
.include cp_pair.spice
.include well_par.spice
.include nwell_par.spice

* Every isolated p-well is tied to its stage input and so is its deep n-well,
* so the p-well to deep n-well junction never forward-biases.
* The p-well ties are drawn straight to the stage input through the cell ports.

.subckt pump VIN A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS

* stage-1 wells on MID, stage-2 wells on VOUT
Xpair VIN VOUT VSS A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN
+ a_mid a_s1a a_s1b a_s2a a_s2b a_nw1 a_nw2 VIN a_mid
+ b_mid b_s1a b_s1b b_s2a b_s2b b_nw1 b_nw2 VIN b_mid cp_pair

* cell A switch PNPs
Xqa1a a_mid a_s1a a_nw1 VSS well_par
Xqa1b a_mid a_s1b a_nw1 VSS well_par
Xqa2a VOUT a_s2a a_nw2 VSS well_par
Xqa2b VOUT a_s2b a_nw2 VSS well_par

* cell A PMOS n-wells
Xwa1 a_nw1 a_mid VSS nwell_par
Xwa2 a_nw2 VOUT VSS nwell_par

* cell A deep n-wells, tied to their p-wells
Xda1 a_dnw1 VIN VSS nwell_par area=1900 perim=200 squares=0.15 deep=1
Xda2 a_dnw2 a_mid VSS nwell_par area=1900 perim=200 squares=0.15 deep=1

* cell B switch PNPs
Xqb1a b_mid b_s1a b_nw1 VSS well_par
Xqb1b b_mid b_s1b b_nw1 VSS well_par
Xqb2a VOUT b_s2a b_nw2 VSS well_par
Xqb2b VOUT b_s2b b_nw2 VSS well_par

* cell B PMOS n-wells
Xwb1 b_nw1 b_mid VSS nwell_par
Xwb2 b_nw2 VOUT VSS nwell_par

* cell B deep n-wells, tied to their p-wells
Xdb1 b_dnw1 VIN VSS nwell_par area=1900 perim=200 squares=0.15 deep=1
Xdb2 b_dnw2 b_mid VSS nwell_par area=1900 perim=200 squares=0.15 deep=1

.ends pump

.subckt pump_output VIN A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS

* every PMOS n-well on VOUT
Xpair VIN VOUT VSS A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN
+ a_mid a_s1a a_s1b a_s2a a_s2b a_nw1 a_nw2 VIN a_mid
+ b_mid b_s1a b_s1b b_s2a b_s2b b_nw1 b_nw2 VIN b_mid cp_pair

* cell A switch PNPs
Xqa1a a_mid a_s1a a_nw1 VSS well_par
Xqa1b a_mid a_s1b a_nw1 VSS well_par
Xqa2a VOUT a_s2a a_nw2 VSS well_par
Xqa2b VOUT a_s2b a_nw2 VSS well_par

* cell A PMOS n-wells
Xwa1 a_nw1 VOUT VSS nwell_par
Xwa2 a_nw2 VOUT VSS nwell_par

* cell A deep n-wells, tied to their p-wells
Xda1 a_dnw1 VIN VSS nwell_par area=1900 perim=200 squares=0.15 deep=1
Xda2 a_dnw2 a_mid VSS nwell_par area=1900 perim=200 squares=0.15 deep=1

* cell B switch PNPs
Xqb1a b_mid b_s1a b_nw1 VSS well_par
Xqb1b b_mid b_s1b b_nw1 VSS well_par
Xqb2a VOUT b_s2a b_nw2 VSS well_par
Xqb2b VOUT b_s2b b_nw2 VSS well_par

* cell B PMOS n-wells
Xwb1 b_nw1 VOUT VSS nwell_par
Xwb2 b_nw2 VOUT VSS nwell_par

* cell B deep n-wells, tied to their p-wells
Xdb1 b_dnw1 VIN VSS nwell_par area=1900 perim=200 squares=0.15 deep=1
Xdb2 b_dnw2 b_mid VSS nwell_par area=1900 perim=200 squares=0.15 deep=1

.ends pump_output

.subckt pump_bare VIN A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS

* local ties, no well parasitics
Xpair VIN VOUT VSS A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN
+ a_mid a_s1a a_s1b a_s2a a_s2b a_mid VOUT VIN a_mid
+ b_mid b_s1a b_s1b b_s2a b_s2b b_mid VOUT VIN b_mid cp_pair

.ends pump_bare

.subckt pump_output_bare VIN A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN VOUT VSS

* output ties, no well parasitics
Xpair VIN VOUT VSS A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN
+ a_mid a_s1a a_s1b a_s2a a_s2b VOUT VOUT VIN a_mid
+ b_mid b_s1a b_s1b b_s2a b_s2b VOUT VOUT VIN b_mid cp_pair

.ends pump_output_bare
