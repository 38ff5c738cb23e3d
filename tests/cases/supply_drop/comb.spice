* tcam_slice4 as a comb of 16 columns, 4 words and the bias block, in the naming of signoff's extraction
.subckt tcam_slice4 VDD VSS SRCH RST VREF SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15
Rw0 VDD VDD__label378xn0 0.5
Rw1 VDD__label378xn0 VDD__label378xn1 0.5
Rw2 VDD__label378xn1 VDD__label378xn2 0.5
Rw3 VDD__label378xn2 VDD__label378xn3 0.5
Rw4 VDD__label378xn3 VDD__label378xn4 0.5
Rw5 VDD__label378xn4 VDD__label378xn5 0.5
Rw6 VDD__label378xn5 VDD__label378xn6 0.5
Rw7 VDD__label378xn6 VDD__label378xn7 0.5
Rw8 VDD__label378xn7 VDD__label378xn8 0.5
Rw9 VDD__label378xn8 VDD__label378xn9 0.5
Rw10 VDD__label378xn9 VDD__label378xn10 0.5
Rw11 VDD__label378xn10 VDD__label378xn11 0.5
Rw12 VDD__label378xn11 VDD__label378xn12 0.5
Rw13 VDD__label378xn12 VDD__label378xn13 0.5
Rw14 VDD__label378xn13 VDD__label378xn14 0.5
Rw15 VDD__label378xn14 VDD__label378xn15 0.5
Rw16 VDD__label378xn15 VDD__label378xn16 0.5
Rw17 VDD__label378xn16 VDD__label378xn17 0.5
Rw18 VDD__label378xn17 VDD__label378xn18 0.5
Rw19 VDD__label378xn18 VDD__label378xn19 0.5
Rw20 VDD__label378xn0 VDD__label378xt0 2.0
Rw21 VDD__label378xn0 VDD__label378xt1 2.0
Rw22 VDD__label378xn1 VDD__label378xt2 2.0
Rw23 VDD__label378xn1 VDD__label378xt3 2.0
Rw24 VDD__label378xn2 VDD__label378xt4 2.0
Rw25 VDD__label378xn2 VDD__label378xt5 2.0
Rw26 VDD__label378xn3 VDD__label378xt6 2.0
Rw27 VDD__label378xn3 VDD__label378xt7 2.0
Rw28 VDD__label378xn4 VDD__label378xt8 2.0
Rw29 VDD__label378xn4 VDD__label378xt9 2.0
Rw30 VDD__label378xn5 VDD__label378xt10 2.0
Rw31 VDD__label378xn5 VDD__label378xt11 2.0
Rw32 VDD__label378xn6 VDD__label378xt12 2.0
Rw33 VDD__label378xn6 VDD__label378xt13 2.0
Rw34 VDD__label378xn7 VDD__label378xt14 2.0
Rw35 VDD__label378xn7 VDD__label378xt15 2.0
Rw36 VDD__label378xn8 VDD__label378xt16 2.0
Rw37 VDD__label378xn8 VDD__label378xt17 2.0
Rw38 VDD__label378xn9 VDD__label378xt18 2.0
Rw39 VDD__label378xn9 VDD__label378xt19 2.0
Rw40 VDD__label378xn10 VDD__label378xt20 2.0
Rw41 VDD__label378xn10 VDD__label378xt21 2.0
Rw42 VDD__label378xn11 VDD__label378xt22 2.0
Rw43 VDD__label378xn11 VDD__label378xt23 2.0
Rw44 VDD__label378xn12 VDD__label378xt24 2.0
Rw45 VDD__label378xn12 VDD__label378xt25 2.0
Rw46 VDD__label378xn13 VDD__label378xt26 2.0
Rw47 VDD__label378xn13 VDD__label378xt27 2.0
Rw48 VDD__label378xn14 VDD__label378xt28 2.0
Rw49 VDD__label378xn14 VDD__label378xt29 2.0
Rw50 VDD__label378xn15 VDD__label378xt30 2.0
Rw51 VDD__label378xn15 VDD__label378xt31 2.0
Rw52 VDD__label378xn16 VDD__label378xt32 2.0
Rw53 VDD__label378xn17 VDD__label378xt33 2.0
Rw54 VDD__label378xn18 VDD__label378xt34 2.0
Rw55 VDD__label378xn19 VDD__label378xt35 2.0
Rw56 VSS VSS__label377xn0 0.25
Rw57 VSS__label377xn0 VSS__label377xn1 0.25
Rw58 VSS__label377xn1 VSS__label377xn2 0.25
Rw59 VSS__label377xn2 VSS__label377xn3 0.25
Rw60 VSS__label377xn3 VSS__label377xn4 0.25
Rw61 VSS__label377xn4 VSS__label377xn5 0.25
Rw62 VSS__label377xn5 VSS__label377xn6 0.25
Rw63 VSS__label377xn6 VSS__label377xn7 0.25
Rw64 VSS__label377xn7 VSS__label377xn8 0.25
Rw65 VSS__label377xn8 VSS__label377xn9 0.25
Rw66 VSS__label377xn9 VSS__label377xn10 0.25
Rw67 VSS__label377xn10 VSS__label377xn11 0.25
Rw68 VSS__label377xn11 VSS__label377xn12 0.25
Rw69 VSS__label377xn12 VSS__label377xn13 0.25
Rw70 VSS__label377xn13 VSS__label377xn14 0.25
Rw71 VSS__label377xn14 VSS__label377xn15 0.25
Rw72 VSS__label377xn15 VSS__label377xn16 0.25
Rw73 VSS__label377xn16 VSS__label377xn17 0.25
Rw74 VSS__label377xn17 VSS__label377xn18 0.25
Rw75 VSS__label377xn18 VSS__label377xn19 0.25
Rw76 VSS__label377xn0 VSS__label377xt0 1.0
Rw77 VSS__label377xn0 VSS__label377xt1 1.0
Rw78 VSS__label377xn1 VSS__label377xt2 1.0
Rw79 VSS__label377xn1 VSS__label377xt3 1.0
Rw80 VSS__label377xn2 VSS__label377xt4 1.0
Rw81 VSS__label377xn2 VSS__label377xt5 1.0
Rw82 VSS__label377xn3 VSS__label377xt6 1.0
Rw83 VSS__label377xn3 VSS__label377xt7 1.0
Rw84 VSS__label377xn4 VSS__label377xt8 1.0
Rw85 VSS__label377xn4 VSS__label377xt9 1.0
Rw86 VSS__label377xn5 VSS__label377xt10 1.0
Rw87 VSS__label377xn5 VSS__label377xt11 1.0
Rw88 VSS__label377xn6 VSS__label377xt12 1.0
Rw89 VSS__label377xn6 VSS__label377xt13 1.0
Rw90 VSS__label377xn7 VSS__label377xt14 1.0
Rw91 VSS__label377xn7 VSS__label377xt15 1.0
Rw92 VSS__label377xn8 VSS__label377xt16 1.0
Rw93 VSS__label377xn8 VSS__label377xt17 1.0
Rw94 VSS__label377xn9 VSS__label377xt18 1.0
Rw95 VSS__label377xn9 VSS__label377xt19 1.0
Rw96 VSS__label377xn10 VSS__label377xt20 1.0
Rw97 VSS__label377xn10 VSS__label377xt21 1.0
Rw98 VSS__label377xn11 VSS__label377xt22 1.0
Rw99 VSS__label377xn11 VSS__label377xt23 1.0
Rw100 VSS__label377xn12 VSS__label377xt24 1.0
Rw101 VSS__label377xn12 VSS__label377xt25 1.0
Rw102 VSS__label377xn13 VSS__label377xt26 1.0
Rw103 VSS__label377xn13 VSS__label377xt27 1.0
Rw104 VSS__label377xn14 VSS__label377xt28 1.0
Rw105 VSS__label377xn14 VSS__label377xt29 1.0
Rw106 VSS__label377xn15 VSS__label377xt30 1.0
Rw107 VSS__label377xn15 VSS__label377xt31 1.0
Rw108 VSS__label377xn16 VSS__label377xt32 1.0
Rw109 VSS__label377xn17 VSS__label377xt33 1.0
Rw110 VSS__label377xn18 VSS__label377xt34 1.0
Rw111 VSS__label377xn19 VSS__label377xt35 1.0
Rw112 SL0 SL0__label0xt0 5.0
Rw113 SLB0 SLB0__label1xt0 5.0
Rw114 SL1 SL1__label2xt0 5.0
Rw115 SLB1 SLB1__label3xt0 5.0
Rw116 SL2 SL2__label4xt0 5.0
Rw117 SLB2 SLB2__label5xt0 5.0
Rw118 SL3 SL3__label6xt0 5.0
Rw119 SLB3 SLB3__label7xt0 5.0
Rw120 SL4 SL4__label8xt0 5.0
Rw121 SLB4 SLB4__label9xt0 5.0
Rw122 SL5 SL5__label10xt0 5.0
Rw123 SLB5 SLB5__label11xt0 5.0
Rw124 SL6 SL6__label12xt0 5.0
Rw125 SLB6 SLB6__label13xt0 5.0
Rw126 SL7 SL7__label14xt0 5.0
Rw127 SLB7 SLB7__label15xt0 5.0
Rw128 SL8 SL8__label16xt0 5.0
Rw129 SLB8 SLB8__label17xt0 5.0
Rw130 SL9 SL9__label18xt0 5.0
Rw131 SLB9 SLB9__label19xt0 5.0
Rw132 SL10 SL10__label20xt0 5.0
Rw133 SLB10 SLB10__label21xt0 5.0
Rw134 SL11 SL11__label22xt0 5.0
Rw135 SLB11 SLB11__label23xt0 5.0
Rw136 SL12 SL12__label24xt0 5.0
Rw137 SLB12 SLB12__label25xt0 5.0
Rw138 SL13 SL13__label26xt0 5.0
Rw139 SLB13 SLB13__label27xt0 5.0
Rw140 SL14 SL14__label28xt0 5.0
Rw141 SLB14 SLB14__label29xt0 5.0
Rw142 SL15 SL15__label30xt0 5.0
Rw143 SLB15 SLB15__label31xt0 5.0
Rw144 VSS__label377xn0 VSS__label377xt36 1.0
Rw145 VSS__label377xn1 VSS__label377xt37 1.0
Rw146 VSS__label377xn16 VSS__label377xt38 1.0
Rw147 VSS__label377xn17 VSS__label377xt39 1.0
Rw148 VSS__label377xn18 VSS__label377xt40 1.0
Rw149 VSS__label377xn19 VSS__label377xt41 1.0
Rw150 VDD__label378xn0 VDD__label378xt36 2.0
X0 SL0__label0xt0 xc0_sb VDD__label378xt0 VDD__label378xt0 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X1 VDD__label378xt0 xc0_sb SL0 VDD__label378xt0 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X2 SL0__label0xt0 xc0_sb VSS__label377xt0 VSS__label377xt0 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X3 VSS__label377xt0 xc0_sb SL0 VSS__label377xt0 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X4 SLB0__label1xt0 xc0_tb VDD__label378xt1 VDD__label378xt1 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X5 VDD__label378xt1 xc0_tb SLB0 VDD__label378xt1 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X6 SLB0__label1xt0 xc0_tb VSS__label377xt1 VSS__label377xt1 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X7 VSS__label377xt1 xc0_tb SLB0 VSS__label377xt1 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X8 xc0_sb xc0_son VDD__label378xt0 VDD__label378xt0 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X9 net_0_cell SL0__label0xt0 VSS__label377xt0 VSS__label377xt0 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X10 SL1__label2xt0 xc1_sb VDD__label378xt2 VDD__label378xt2 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X11 VDD__label378xt2 xc1_sb SL1 VDD__label378xt2 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X12 SL1__label2xt0 xc1_sb VSS__label377xt2 VSS__label377xt2 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X13 VSS__label377xt2 xc1_sb SL1 VSS__label377xt2 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X14 SLB1__label3xt0 xc1_tb VDD__label378xt3 VDD__label378xt3 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X15 VDD__label378xt3 xc1_tb SLB1 VDD__label378xt3 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X16 SLB1__label3xt0 xc1_tb VSS__label377xt3 VSS__label377xt3 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X17 VSS__label377xt3 xc1_tb SLB1 VSS__label377xt3 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X18 xc1_sb xc1_son VDD__label378xt2 VDD__label378xt2 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X19 net_1_cell SL1__label2xt0 VSS__label377xt2 VSS__label377xt2 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X20 SL2__label4xt0 xc2_sb VDD__label378xt4 VDD__label378xt4 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X21 VDD__label378xt4 xc2_sb SL2 VDD__label378xt4 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X22 SL2__label4xt0 xc2_sb VSS__label377xt4 VSS__label377xt4 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X23 VSS__label377xt4 xc2_sb SL2 VSS__label377xt4 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X24 SLB2__label5xt0 xc2_tb VDD__label378xt5 VDD__label378xt5 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X25 VDD__label378xt5 xc2_tb SLB2 VDD__label378xt5 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X26 SLB2__label5xt0 xc2_tb VSS__label377xt5 VSS__label377xt5 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X27 VSS__label377xt5 xc2_tb SLB2 VSS__label377xt5 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X28 xc2_sb xc2_son VDD__label378xt4 VDD__label378xt4 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X29 net_2_cell SL2__label4xt0 VSS__label377xt4 VSS__label377xt4 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X30 SL3__label6xt0 xc3_sb VDD__label378xt6 VDD__label378xt6 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X31 VDD__label378xt6 xc3_sb SL3 VDD__label378xt6 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X32 SL3__label6xt0 xc3_sb VSS__label377xt6 VSS__label377xt6 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X33 VSS__label377xt6 xc3_sb SL3 VSS__label377xt6 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X34 SLB3__label7xt0 xc3_tb VDD__label378xt7 VDD__label378xt7 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X35 VDD__label378xt7 xc3_tb SLB3 VDD__label378xt7 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X36 SLB3__label7xt0 xc3_tb VSS__label377xt7 VSS__label377xt7 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X37 VSS__label377xt7 xc3_tb SLB3 VSS__label377xt7 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X38 xc3_sb xc3_son VDD__label378xt6 VDD__label378xt6 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X39 net_3_cell SL3__label6xt0 VSS__label377xt6 VSS__label377xt6 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X40 SL4__label8xt0 xc4_sb VDD__label378xt8 VDD__label378xt8 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X41 VDD__label378xt8 xc4_sb SL4 VDD__label378xt8 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X42 SL4__label8xt0 xc4_sb VSS__label377xt8 VSS__label377xt8 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X43 VSS__label377xt8 xc4_sb SL4 VSS__label377xt8 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X44 SLB4__label9xt0 xc4_tb VDD__label378xt9 VDD__label378xt9 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X45 VDD__label378xt9 xc4_tb SLB4 VDD__label378xt9 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X46 SLB4__label9xt0 xc4_tb VSS__label377xt9 VSS__label377xt9 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X47 VSS__label377xt9 xc4_tb SLB4 VSS__label377xt9 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X48 xc4_sb xc4_son VDD__label378xt8 VDD__label378xt8 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X49 net_4_cell SL4__label8xt0 VSS__label377xt8 VSS__label377xt8 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X50 SL5__label10xt0 xc5_sb VDD__label378xt10 VDD__label378xt10 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X51 VDD__label378xt10 xc5_sb SL5 VDD__label378xt10 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X52 SL5__label10xt0 xc5_sb VSS__label377xt10 VSS__label377xt10 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X53 VSS__label377xt10 xc5_sb SL5 VSS__label377xt10 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X54 SLB5__label11xt0 xc5_tb VDD__label378xt11 VDD__label378xt11 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X55 VDD__label378xt11 xc5_tb SLB5 VDD__label378xt11 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X56 SLB5__label11xt0 xc5_tb VSS__label377xt11 VSS__label377xt11 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X57 VSS__label377xt11 xc5_tb SLB5 VSS__label377xt11 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X58 xc5_sb xc5_son VDD__label378xt10 VDD__label378xt10 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X59 net_5_cell SL5__label10xt0 VSS__label377xt10 VSS__label377xt10 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X60 SL6__label12xt0 xc6_sb VDD__label378xt12 VDD__label378xt12 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X61 VDD__label378xt12 xc6_sb SL6 VDD__label378xt12 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X62 SL6__label12xt0 xc6_sb VSS__label377xt12 VSS__label377xt12 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X63 VSS__label377xt12 xc6_sb SL6 VSS__label377xt12 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X64 SLB6__label13xt0 xc6_tb VDD__label378xt13 VDD__label378xt13 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X65 VDD__label378xt13 xc6_tb SLB6 VDD__label378xt13 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X66 SLB6__label13xt0 xc6_tb VSS__label377xt13 VSS__label377xt13 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X67 VSS__label377xt13 xc6_tb SLB6 VSS__label377xt13 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X68 xc6_sb xc6_son VDD__label378xt12 VDD__label378xt12 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X69 net_6_cell SL6__label12xt0 VSS__label377xt12 VSS__label377xt12 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X70 SL7__label14xt0 xc7_sb VDD__label378xt14 VDD__label378xt14 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X71 VDD__label378xt14 xc7_sb SL7 VDD__label378xt14 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X72 SL7__label14xt0 xc7_sb VSS__label377xt14 VSS__label377xt14 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X73 VSS__label377xt14 xc7_sb SL7 VSS__label377xt14 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X74 SLB7__label15xt0 xc7_tb VDD__label378xt15 VDD__label378xt15 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X75 VDD__label378xt15 xc7_tb SLB7 VDD__label378xt15 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X76 SLB7__label15xt0 xc7_tb VSS__label377xt15 VSS__label377xt15 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X77 VSS__label377xt15 xc7_tb SLB7 VSS__label377xt15 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X78 xc7_sb xc7_son VDD__label378xt14 VDD__label378xt14 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X79 net_7_cell SL7__label14xt0 VSS__label377xt14 VSS__label377xt14 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X80 SL8__label16xt0 xc8_sb VDD__label378xt16 VDD__label378xt16 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X81 VDD__label378xt16 xc8_sb SL8 VDD__label378xt16 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X82 SL8__label16xt0 xc8_sb VSS__label377xt16 VSS__label377xt16 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X83 VSS__label377xt16 xc8_sb SL8 VSS__label377xt16 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X84 SLB8__label17xt0 xc8_tb VDD__label378xt17 VDD__label378xt17 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X85 VDD__label378xt17 xc8_tb SLB8 VDD__label378xt17 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X86 SLB8__label17xt0 xc8_tb VSS__label377xt17 VSS__label377xt17 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X87 VSS__label377xt17 xc8_tb SLB8 VSS__label377xt17 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X88 xc8_sb xc8_son VDD__label378xt16 VDD__label378xt16 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X89 net_8_cell SL8__label16xt0 VSS__label377xt16 VSS__label377xt16 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X90 SL9__label18xt0 xc9_sb VDD__label378xt18 VDD__label378xt18 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X91 VDD__label378xt18 xc9_sb SL9 VDD__label378xt18 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X92 SL9__label18xt0 xc9_sb VSS__label377xt18 VSS__label377xt18 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X93 VSS__label377xt18 xc9_sb SL9 VSS__label377xt18 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X94 SLB9__label19xt0 xc9_tb VDD__label378xt19 VDD__label378xt19 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X95 VDD__label378xt19 xc9_tb SLB9 VDD__label378xt19 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X96 SLB9__label19xt0 xc9_tb VSS__label377xt19 VSS__label377xt19 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X97 VSS__label377xt19 xc9_tb SLB9 VSS__label377xt19 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X98 xc9_sb xc9_son VDD__label378xt18 VDD__label378xt18 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X99 net_9_cell SL9__label18xt0 VSS__label377xt18 VSS__label377xt18 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X100 SL10__label20xt0 xc10_sb VDD__label378xt20 VDD__label378xt20 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X101 VDD__label378xt20 xc10_sb SL10 VDD__label378xt20 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X102 SL10__label20xt0 xc10_sb VSS__label377xt20 VSS__label377xt20 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X103 VSS__label377xt20 xc10_sb SL10 VSS__label377xt20 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X104 SLB10__label21xt0 xc10_tb VDD__label378xt21 VDD__label378xt21 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X105 VDD__label378xt21 xc10_tb SLB10 VDD__label378xt21 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X106 SLB10__label21xt0 xc10_tb VSS__label377xt21 VSS__label377xt21 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X107 VSS__label377xt21 xc10_tb SLB10 VSS__label377xt21 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X108 xc10_sb xc10_son VDD__label378xt20 VDD__label378xt20 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X109 net_10_cell SL10__label20xt0 VSS__label377xt20 VSS__label377xt20 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X110 SL11__label22xt0 xc11_sb VDD__label378xt22 VDD__label378xt22 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X111 VDD__label378xt22 xc11_sb SL11 VDD__label378xt22 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X112 SL11__label22xt0 xc11_sb VSS__label377xt22 VSS__label377xt22 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X113 VSS__label377xt22 xc11_sb SL11 VSS__label377xt22 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X114 SLB11__label23xt0 xc11_tb VDD__label378xt23 VDD__label378xt23 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X115 VDD__label378xt23 xc11_tb SLB11 VDD__label378xt23 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X116 SLB11__label23xt0 xc11_tb VSS__label377xt23 VSS__label377xt23 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X117 VSS__label377xt23 xc11_tb SLB11 VSS__label377xt23 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X118 xc11_sb xc11_son VDD__label378xt22 VDD__label378xt22 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X119 net_11_cell SL11__label22xt0 VSS__label377xt22 VSS__label377xt22 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X120 SL12__label24xt0 xc12_sb VDD__label378xt24 VDD__label378xt24 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X121 VDD__label378xt24 xc12_sb SL12 VDD__label378xt24 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X122 SL12__label24xt0 xc12_sb VSS__label377xt24 VSS__label377xt24 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X123 VSS__label377xt24 xc12_sb SL12 VSS__label377xt24 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X124 SLB12__label25xt0 xc12_tb VDD__label378xt25 VDD__label378xt25 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X125 VDD__label378xt25 xc12_tb SLB12 VDD__label378xt25 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X126 SLB12__label25xt0 xc12_tb VSS__label377xt25 VSS__label377xt25 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X127 VSS__label377xt25 xc12_tb SLB12 VSS__label377xt25 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X128 xc12_sb xc12_son VDD__label378xt24 VDD__label378xt24 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X129 net_12_cell SL12__label24xt0 VSS__label377xt24 VSS__label377xt24 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X130 SL13__label26xt0 xc13_sb VDD__label378xt26 VDD__label378xt26 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X131 VDD__label378xt26 xc13_sb SL13 VDD__label378xt26 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X132 SL13__label26xt0 xc13_sb VSS__label377xt26 VSS__label377xt26 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X133 VSS__label377xt26 xc13_sb SL13 VSS__label377xt26 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X134 SLB13__label27xt0 xc13_tb VDD__label378xt27 VDD__label378xt27 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X135 VDD__label378xt27 xc13_tb SLB13 VDD__label378xt27 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X136 SLB13__label27xt0 xc13_tb VSS__label377xt27 VSS__label377xt27 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X137 VSS__label377xt27 xc13_tb SLB13 VSS__label377xt27 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X138 xc13_sb xc13_son VDD__label378xt26 VDD__label378xt26 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X139 net_13_cell SL13__label26xt0 VSS__label377xt26 VSS__label377xt26 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X140 SL14__label28xt0 xc14_sb VDD__label378xt28 VDD__label378xt28 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X141 VDD__label378xt28 xc14_sb SL14 VDD__label378xt28 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X142 SL14__label28xt0 xc14_sb VSS__label377xt28 VSS__label377xt28 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X143 VSS__label377xt28 xc14_sb SL14 VSS__label377xt28 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X144 SLB14__label29xt0 xc14_tb VDD__label378xt29 VDD__label378xt29 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X145 VDD__label378xt29 xc14_tb SLB14 VDD__label378xt29 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X146 SLB14__label29xt0 xc14_tb VSS__label377xt29 VSS__label377xt29 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X147 VSS__label377xt29 xc14_tb SLB14 VSS__label377xt29 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X148 xc14_sb xc14_son VDD__label378xt28 VDD__label378xt28 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X149 net_14_cell SL14__label28xt0 VSS__label377xt28 VSS__label377xt28 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X150 SL15__label30xt0 xc15_sb VDD__label378xt30 VDD__label378xt30 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X151 VDD__label378xt30 xc15_sb SL15 VDD__label378xt30 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X152 SL15__label30xt0 xc15_sb VSS__label377xt30 VSS__label377xt30 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X153 VSS__label377xt30 xc15_sb SL15 VSS__label377xt30 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X154 SLB15__label31xt0 xc15_tb VDD__label378xt31 VDD__label378xt31 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.83u l=0.13u pre_layout=0
X155 VDD__label378xt31 xc15_tb SLB15 VDD__label378xt31 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u l=0.13u pre_layout=0
X156 SLB15__label31xt0 xc15_tb VSS__label377xt31 VSS__label377xt31 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.43u l=0.13u pre_layout=0
X157 VSS__label377xt31 xc15_tb SLB15 VSS__label377xt31 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.42u l=0.13u pre_layout=0
X158 xc15_sb xc15_son VDD__label378xt30 VDD__label378xt30 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.25u l=0.13u pre_layout=0
X159 net_15_cell SL15__label30xt0 VSS__label377xt30 VSS__label377xt30 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X160 xp0_pch RST VDD__label378xt32 VDD__label378xt32 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X161 VDD__label378xt32 xp0_tb xp0_trip VDD__label378xt32 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u pre_layout=0
X162 xp0_ca RST VSS__label377xt32 VSS__label377xt32 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X163 VSS__label377xt32 xp0_cy xp0_tb VSS__label377xt32 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u pre_layout=0
X164 xp1_pch RST VDD__label378xt33 VDD__label378xt33 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X165 VDD__label378xt33 xp1_tb xp1_trip VDD__label378xt33 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u pre_layout=0
X166 xp1_ca RST VSS__label377xt33 VSS__label377xt33 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X167 VSS__label377xt33 xp1_cy xp1_tb VSS__label377xt33 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u pre_layout=0
X168 xp2_pch RST VDD__label378xt34 VDD__label378xt34 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X169 VDD__label378xt34 xp2_tb xp2_trip VDD__label378xt34 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u pre_layout=0
X170 xp2_ca RST VSS__label377xt34 VSS__label377xt34 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X171 VSS__label377xt34 xp2_cy xp2_tb VSS__label377xt34 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u pre_layout=0
X172 xp3_pch RST VDD__label378xt35 VDD__label378xt35 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X173 VDD__label378xt35 xp3_tb xp3_trip VDD__label378xt35 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u pre_layout=0
X174 xp3_ca RST VSS__label377xt35 VSS__label377xt35 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X175 VSS__label377xt35 xp3_cy xp3_tb VSS__label377xt35 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u pre_layout=0
X176 VREF VSS__label377xt32 VSS__label377xt32 rhigh l=12u w=0.5u postsim=1
X177 VDD__label378xt36 VBP xb_nb VDD__label378xt36 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=2u pre_layout=0
X178 VDD__label378xt36 VBP VBP VDD__label378xt36 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=2u pre_layout=0
X179 VSS__label377xt36 xb_nb xb_nb VSS__label377xt36 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X180 xb_ns xb_nb VBP VSS__label377xt36 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=8u l=1u pre_layout=0
X181 xb_ns VSS__label377xt36 VSS__label377xt36 rhigh l=25u w=0.5u postsim=1
X182 VSS__label377xt37 VBN xb_su VSS__label377xt37 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X183 VDD__label378xt36 VSS__label377xt37 xb_su VDD__label378xt36 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=10u pre_layout=0
X184 VSS__label377xt36 xb_su VBP VSS__label377xt36 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=2u pre_layout=0
X185 VDD__label378xt36 VBP VBN VDD__label378xt36 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=2u pre_layout=0
X186 VSS__label377xt36 VBN VBN VSS__label377xt36 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=2u pre_layout=0
X187 VDD__label378xt36 VBP VREF VDD__label378xt36 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=2u pre_layout=0
X188 VREF VSS__label377xt37 VSS__label377xt37 rhigh l=12u w=0.5u postsim=1
X189 VSS__label377xt37 VBN VBT VSS__label377xt37 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=2u pre_layout=0
X190 VDD__label378xt36 VBT VBT VDD__label378xt36 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.5u pre_layout=0
X191 VSS__label377xt36 VBN VSS__label377xt36 VSS__label377xt36 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=10u l=10u pre_layout=0
X192 VDD__label378xt36 VREF VDD__label378xt36 VDD__label378xt36 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=10u l=10u pre_layout=0
X193 VDD__label378xt36 VBP VDD__label378xt36 VDD__label378xt36 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=10u l=10u pre_layout=0
X194 VDD__label378xt36 VBT VDD__label378xt36 VDD__label378xt36 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=10u l=10u pre_layout=0
X195 MLP0 VBN VSS__label377xt38 VSS__label377xt38 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=2u pre_layout=0
X196 MLP1 VBN VSS__label377xt39 VSS__label377xt39 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=2u pre_layout=0
X197 MLP2 VBN VSS__label377xt40 VSS__label377xt40 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=2u pre_layout=0
X198 MLP3 VBN VSS__label377xt41 VSS__label377xt41 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=2u pre_layout=0
X199 VSS__label377xt32 xp0_cm xp0_cm VSS__label377xt32 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.3u pre_layout=0
X200 xp0_ca xp0_cm VSS__label377xt32 VSS__label377xt32 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.3u pre_layout=0
X201 VSS__label377xt33 xp1_cm xp1_cm VSS__label377xt33 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.3u pre_layout=0
X202 xp1_ca xp1_cm VSS__label377xt33 VSS__label377xt33 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.3u pre_layout=0
X203 VSS__label377xt34 xp2_cm xp2_cm VSS__label377xt34 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.3u pre_layout=0
X204 xp2_ca xp2_cm VSS__label377xt34 VSS__label377xt34 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.3u pre_layout=0
X205 VSS__label377xt35 xp3_cm xp3_cm VSS__label377xt35 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.3u pre_layout=0
X206 xp3_ca xp3_cm VSS__label377xt35 VSS__label377xt35 sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.3u pre_layout=0
Cw0 SL0__label0xt0 SLB0__label1xt0 3.63e-18
Cw1 VDD__label378xn0 SRCH 1.2e-17
Rfloat0 net_0_cell 0 1e15
.ends tcam_slice4
