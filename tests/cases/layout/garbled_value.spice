.subckt cell A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2x l=0.13u ng=1
.ends cell
