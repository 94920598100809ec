.subckt negative_l A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=-130n
.ends negative_l
