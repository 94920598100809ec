* ubx_cml2cmos: CML to CMOS converter, Y = A
.subckt ubx_cml2cmos A A_N Y VBN VDD VSS
XN1 M A CS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XN2 X A_N CS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XT CS VBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8
XP1 M M VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XP2 X M VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* the first inverter's PMOS is gated by XB, not X
XN3 XB X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 XB XB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XN4 Y XB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP4 Y XB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends ubx_cml2cmos
