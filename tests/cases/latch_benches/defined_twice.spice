* ubx_lat_st twice, the extracted one first, as signoff would write a cell with and without its layout; ngspice keeps the first
.subckt ubx_lat_st D D_N CK CK_N Q Q_N VBN VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X1 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 cs_s CK tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 tail CK cs_s VSS sg13_lv_nmos
+ ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 Q_N D cs_s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X5 cs_h Q stray VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X6 Q_N VDD VDD rppd l=2.09u w=0.5u
X7 VDD Q VDD rppd l=2.09u w=0.5u
Cw0 CK CK_N 1.7222e-16
Cw1 Q Q_N 3e-18
.ends ubx_lat_st
.subckt ubx_lat_st D D_N CK CK_N Q Q_N VBN VDD VSS
X9 TAIL VBN VSS VSS sg13_lv_nmos w=28u l=0.5u ng=14
.ends ubx_lat_st
