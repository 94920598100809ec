* ubx_bias whose diode has its gate on VBN, so IREF has no diode
.subckt ubx_bias IREF VBN VDD VSS
XM1 IREF VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM2 VSS VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
XR1 IREF VBN VDD rppd w=0.5u l=2.41u
.ends ubx_bias
