* a resistor row over a PMOS row
.subckt above_pmos A B Y K VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP1 K B Y VDD sg13_lv_pmos w=2u l=0.13u ng=1
XR1 K VDD VDD rppd w=0.5u l=2.41u
.ends above_pmos
