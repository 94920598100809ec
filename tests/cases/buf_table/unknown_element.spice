* ubx_buf with an ideal source inside
.subckt ubx_buf A A_N Y Y_N VBN VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
VM3 CS VSS 0.4
XR1 Y_N VDD VDD rppd w=0.5u l=2.41u
XR2 Y VDD VDD rppd w=0.5u l=2.41u
.ends ubx_buf
