* Magic's form: schematic names, resistive pieces named net__piece
.subckt pair VDD VSS A Y
X0 mid A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X1 mid A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X2 Y mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X3 Y mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u
Rw0 A A__n1 10.0
C0 A VSS 1.2f
C1 mid__a_1 VSS 2.4f
C2 Y VSS 3.0f
C3 A__n1 mid 0.5f
.ends
