.subckt subckt_twice A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends subckt_twice
.subckt SUBCKT_TWICE A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends SUBCKT_TWICE
