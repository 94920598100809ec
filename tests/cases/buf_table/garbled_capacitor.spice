* ubx_buf, extracted, with a capacitor value that is no number
.subckt ubx_buf A A_N Y Y_N VBN VDD VSS
X0 Y_N A cs VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 Y A_N cs VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 cs VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X3 VDD Y VDD rppd l=2.41u w=0.5u
X4 Y_N VDD VDD rppd l=2.41u w=0.5u
Cw0 A A_N 1.59o2e-16
.ends ubx_buf
