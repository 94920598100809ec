.subckt three_nets A Y VDD VSS
XM1 Y A VSS sg13_lv_nmos w=2u l=0.13u
.ends three_nets
