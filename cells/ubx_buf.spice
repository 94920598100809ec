* ubx_buf: CML buffer, Y = A
.subckt ubx_buf A A_N Y Y_N VBN VDD VSS
* input pair, 2u fingers for the least threshold and the most tail headroom
XM1 Y_N A CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* tail, six units of the ubx_bias diode (w=4u l=0.5u ng=2)
XM3 CS VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12
* rppd loads in the NWell band, so their bulk is VDD; l=2.41u gives 1365 ohm, 400 mV at the typical tail of 295 uA
XR1 Y_N VDD VDD rppd w=0.5u l=2.41u
XR2 Y VDD VDD rppd w=0.5u l=2.41u
.ends ubx_buf
