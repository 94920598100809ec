XM9 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
.subckt outside A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends outside
