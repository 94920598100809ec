* CMOS inverter pair
.subckt inv A A_N Y Y_N VBN VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN2 Y_N A_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP2 Y_N A_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends inv
