* two-rail ladder of VDD for a hand calculation
.subckt tcam_slice4 VDD VSS
Rw0 VDD VDD__label378xn0 10
Rw1 VDD__label378xn0 VDD__label378xn1 20
Rw2 VDD VDD__label378xn2 40
Rw3 VDD__label378xn2 VDD__label378xn1 30
Rw4 VSS VSS__label377xn0 1
.ends tcam_slice4
