.subckt zero_w A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0 l=0.13u
.ends zero_w
