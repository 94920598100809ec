* ubx_buf: CML buffer, Y = A
.subckt ubx_buf A A_N Y Y_N VBN VBP VDD VSS
* input pair, 2u fingers for the least threshold and the most tail headroom
XM1 Y_N A CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* tail, six units of the VBN mirror (unit w=4u l=0.5u ng=2)
XM3 CS VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12
* triode loads, VBP near 0.1 V at the slow corner
XM4 Y_N VBP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM5 Y VBP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends ubx_buf
