* ubx_buf, extracted by Magic
* copied from build/extracted/ubx_buf.spice in the tree of commit 7c23b6c
.subckt ubx_buf A A_N Y Y_N VBN VDD VSS
X0 cs A_N Y VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 Y_N A cs VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 cs VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X3 VSS VBN cs VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X4 cs VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X5 VDD Y VDD rppd l=2.41u w=0.5u
X6 VSS VBN cs VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X7 cs A Y_N VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X8 Y A_N cs VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X9 VSS VBN cs VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X10 cs VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X11 VSS VBN cs VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X12 cs VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X13 Y_N VDD VDD rppd l=2.41u w=0.5u
X14 cs VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X15 Y A_N cs VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X16 VSS VBN cs VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X17 cs A Y_N VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X18 cs VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X19 VSS VBN cs VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
Cw0 A A_N 1.5902e-16
Cw1 A VBN 3.653e-17
Cw2 A VDD 1.396e-17
Cw3 A VSS 2.7034e-16
Cw4 A Y_N 1.2774e-16
Cw5 A cs 2.6894e-16
Cw6 A net_2_83_9_93 1.043e-17
Cw7 A_N VBN 3.653e-17
Cw8 A_N VDD 1.396e-17
Cw9 A_N VSS 2.7034e-16
Cw10 A_N Y 1.2774e-16
Cw11 A_N cs 2.6894e-16
Cw12 A_N net_6_28_9_93 1.043e-17
Cw13 VBN VDD 1.018e-17
Cw14 VBN VSS 4.32877e-15
Cw15 VBN Y 4.02e-18
Cw16 VBN Y_N 4.02e-18
Cw17 VBN cs 8.4496e-16
Cw18 VBN net_2_83_9_93 4.39e-18
Cw19 VBN net_6_28_9_93 4.39e-18
Cw20 VDD VSS 5.156e-16
Cw21 VDD Y 2.2581e-16
Cw22 VDD Y_N 2.2581e-16
Cw23 VDD cs 3.781e-17
Cw24 VDD net_2_83_9_93 2.5151e-16
Cw25 VDD net_6_28_9_93 2.5151e-16
Cw26 VSS Y 2.1306e-16
Cw27 VSS Y_N 2.1306e-16
Cw28 VSS cs 1.85778e-15
Cw29 VSS net_2_83_9_93 7.242e-17
Cw30 VSS net_6_28_9_93 7.242e-17
Cw31 Y Y_N 1.5625e-16
Cw32 Y cs 7.2559e-16
Cw33 Y net_6_28_9_93 7.256e-17
Cw34 Y_N cs 7.2559e-16
Cw35 Y_N net_2_83_9_93 7.256e-17
Cw36 cs net_2_83_9_93 2.02e-18
Cw37 cs net_6_28_9_93 2.02e-18
Rfloat0 net_2_83_9_93 0 1e15
Rfloat1 net_6_28_9_93 0 1e15
.ends ubx_buf
