.subckt param_twice A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u W=4u
.ends param_twice
