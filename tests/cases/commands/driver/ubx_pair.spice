.subckt ubx_pair A A_N Y Y_N VBN VDD VSS
XM1 Y_N A CS VSS sg13_lv_nfet w=2u l=0.13u ng=1
XM2 Y A_N CS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM3 CS VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
.ends ubx_pair
