* klayout-pex's form: numbered inner nets, a finger suffix, swapped drain and source
.SUBCKT pair VDD VSS A Y
Xn1 VSS A \$3 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
Xp1 \$3 A VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07
Xn2_0 Y \$3 VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
Xn2_1 Y \$3 VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
Xp2 Y \$3 VDD VDD sg13_lv_pmos w=6e-07 l=1.3e-07
Cext_1 A VSS 1.0f
Cext_2 \$3 VSS 2.0f
Cext_3 Y VSS 3.0f
Cext_4 A \$3
+ 0.5f
.ENDS pair
