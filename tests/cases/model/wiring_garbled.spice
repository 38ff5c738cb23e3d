* ----------------------------------------------------------------------
* wiring_garbled.spice  Extracted cell with a capacitor missing its value
* ----------------------------------------------------------------------
.subckt tcam_cell VDD VSS WL BL1 BL1B BL0 BL0B SL SLB ML MLP Q1 Q1B Q0 Q0B
X2 ML Q0 n0 VSS sg13_lv_nmos w=0.3u l=0.13u
X12 n0 SL MLP VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 ML MLP 2.0e-17
Cw1 ML VSS 3.0e-16
Cw2 ML Q0 5.0e-18
Cw3 MLP SL
Cw4 SL SLB 4.0e-17
Cw5 n0 Q0 7.0e-18
Cw6 WL VDD 6.0e-18
.ends
