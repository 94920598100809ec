.subckt negative_w A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
XM2 Y A VDD VDD sg13_lv_pmos w=-4u l=0.13u
.ends negative_w
