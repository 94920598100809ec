.subckt good A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM2 Y A VDD VDD sg13_lv_pmos
+ w=3u l=0.13u m=2
.ends good
