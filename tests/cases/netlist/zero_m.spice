.subckt zero_m A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u m=0
.ends zero_m
