* ubx_buf cut short
.subckt ubx_buf A A_N Y Y_N VBN VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM3 CS VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12
