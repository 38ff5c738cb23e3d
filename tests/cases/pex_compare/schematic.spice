* inverter pair, the schematic of the comparison tests
.subckt pair VDD VSS A Y
Xn1 mid A VSS VSS sg13_lv_nmos w=0.150u l=0.130u ng=1 m=1
Xp1 mid A VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1 m=1
Xn2 Y mid VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
Xp2 Y mid VDD VDD sg13_lv_pmos w=0.600u l=0.130u ng=1 m=1
.ends pair
