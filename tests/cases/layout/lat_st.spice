* stacked latch with cross-coupled hold pair
.subckt lat_st D D_N CK CK_N Q Q_N VBN VDD VSS
XT TAIL VBN VSS VSS sg13_lv_nmos w=24.0u l=0.5u ng=12
XC1 CSD CK TAIL VSS sg13_lv_nmos w=8.0u l=0.13u ng=4
XC2 CSH CK_N TAIL VSS sg13_lv_nmos w=8.0u l=0.13u ng=4
XD1 Q_N D CSD VSS sg13_lv_nmos w=8.0u l=0.13u ng=4
XD2 Q D_N CSD VSS sg13_lv_nmos w=8.0u l=0.13u ng=4
XH1 Q Q_N CSH VSS sg13_lv_nmos w=8.0u l=0.13u ng=4
XH2 Q_N Q CSH VSS sg13_lv_nmos w=8.0u l=0.13u ng=4
XL1 Q_N VDD VDD rppd w=0.5u l=2.41u
XL2 Q VDD VDD rppd w=0.5u l=2.41u
.ends lat_st
