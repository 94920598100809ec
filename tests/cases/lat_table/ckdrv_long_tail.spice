* ubx_ckdrv with a tail twice the length of the ubx_bias diode
.subckt ubx_ckdrv A A_N Y Y_N VBN VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM2 Y A_N CS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM3 CS VBN VSS VSS sg13_lv_nmos w=32u l=1u ng=16
XR1 Y_N CM VDD rppd w=1u l=5.8u
XR2 Y CM VDD rppd w=1u l=5.8u
XR3 CM VDD VDD rppd w=1u l=0.69u
.ends ubx_ckdrv
