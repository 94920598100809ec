.subckt zero_l A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0u
.ends zero_l
