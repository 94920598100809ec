* ubx_bias with the diode left of the capacitor, so the capacitor's contact lies past the row's right end
.subckt bias_flipped IREF VBN VDD VSS
XM1 IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM2 VSS VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
XR1 VBN IREF VDD rppd w=0.5u l=2.41u
.ends bias_flipped
