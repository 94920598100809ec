* a netlist that holds only ubx_buf
.subckt ubx_buf A A_N Y Y_N VBN VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
.ends ubx_buf
