.subckt garbled_l A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=thin
.ends garbled_l
