* ubx_ckdrv: level-shifting CML clock driver of ubx_lat_st, Y = A
.subckt ubx_ckdrv A A_N Y Y_N VBN VDD VSS
* input pair, 2u fingers, at the data's levels
XM1 Y_N A CS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM2 Y A_N CS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* tail, eight units of the ubx_bias diode
XM3 CS VBN VSS VSS sg13_lv_nmos w=32u l=0.5u ng=16
* loads, about 1500 ohm each, hung from CM
XR1 Y_N CM VDD rppd w=1u l=5.8u
XR2 Y CM VDD rppd w=1u l=5.8u
* shared resistor, about 125 ohm in two pieces; it carries the whole tail in both states, so both outputs sit
* one fixed drop below VDD
XR3 CM VDD VDD rppd w=1u l=0.69u
XR4 CM VDD VDD rppd w=1u l=0.69u
.ends ubx_ckdrv
