* HEMP pump cell pair
.subckt cp_pair VIN VOUT VSS A_FLY A_FLYN A_GATE A_GATEN B_FLY B_FLYN B_GATE B_GATEN
+ A_MID A_S1A A_S1B A_S2A A_S2B A_NW1 A_NW2 A_PW1 A_PW2
+ B_MID B_S1A B_S1B B_S2A B_S2B B_NW1 B_NW2 B_PW1 B_PW2
+ A_GA1 A_GB1 A_GA2 A_GB2 B_GA1 B_GB1 B_GA2 B_GB2

* cell A
Xa VIN A_FLY A_FLYN A_GATE A_GATEN VOUT A_MID A_S1A A_S1B A_S2A A_S2B A_NW1 A_NW2 A_PW1 A_PW2 VSS A_GA1 A_GB1 A_GA2 A_GB2 cp_cell

* cell B, clocked a quarter period later
Xb VIN B_FLY B_FLYN B_GATE B_GATEN VOUT B_MID B_S1A B_S1B B_S2A B_S2B B_NW1 B_NW2 B_PW1 B_PW2 VSS B_GA1 B_GB1 B_GA2 B_GB2 cp_cell

.ends cp_pair
