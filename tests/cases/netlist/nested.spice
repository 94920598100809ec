.subckt nested A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
.subckt inner A Y VDD VSS
XM2 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends inner
.ends nested
