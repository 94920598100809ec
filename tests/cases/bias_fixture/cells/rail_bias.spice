* VBN held at VSS by a 1 ohm resistor, so the bench sees it at the low rail
.subckt rail_bias IREF VBN VDD VSS
XM1 IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
R1 VBN VSS 1
.ends rail_bias
