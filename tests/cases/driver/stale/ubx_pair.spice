* ubx_pair: two-finger NMOS under a PMOS load
.subckt ubx_pair A Y VBP VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM2 Y VBP VDD VDD sg13_lv_pmos
+ w=1u l=0.13u
.ends ubx_pair
