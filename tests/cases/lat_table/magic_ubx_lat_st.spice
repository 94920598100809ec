* ubx_lat_st, extracted by Magic
.subckt ubx_lat_st D D_N CK CK_N Q Q_N VBN VDD VSS
X0 Q_N Q cs_h VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 cs_h Q Q_N VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 cs_s CK tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X4 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X5 Q Q_N cs_h VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X6 Q Q_N cs_h VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X7 cs_h CK_N tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X8 cs_s D Q_N VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X9 Q_N D cs_s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X10 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X11 cs_s D_N Q VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X12 Q D_N cs_s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X13 Q_N Q cs_h VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X14 cs_h Q Q_N VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X15 cs_h Q Q_N VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X16 tail CK cs_s VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X17 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X18 Q Q_N cs_h VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X19 cs_h Q_N Q VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X20 cs_h CK_N tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X21 tail CK_N cs_h VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X22 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X23 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X24 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X25 Q_N D cs_s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X26 cs_h Q Q_N VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X27 Q_N D cs_s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X28 Q D_N cs_s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X29 cs_s D_N Q VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X30 cs_h Q Q_N VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X31 Q Q_N cs_h VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X32 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X33 Q D_N cs_s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X34 cs_s CK tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X35 cs_s CK tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X36 Q Q_N cs_h VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X37 cs_h Q_N Q VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X38 tail CK_N cs_h VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X39 cs_h CK_N tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X40 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X41 Q_N VDD VDD rppd l=2.09u w=0.5u
X42 VDD Q VDD rppd l=2.09u w=0.5u
X43 Q_N D cs_s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X44 cs_s D Q_N VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X45 cs_s D_N Q VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X46 Q_N Q cs_h VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X47 cs_h Q_N Q VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X48 Q_N Q cs_h VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X49 tail CK cs_s VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X50 tail CK cs_s VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X51 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X52 cs_h Q_N Q VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X53 tail CK_N cs_h VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X54 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X55 VSS VBN tail VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X56 cs_s D Q_N VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X57 cs_s D Q_N VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X58 Q_N D cs_s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X59 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X60 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X61 cs_s D_N Q VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X62 Q D_N cs_s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X63 cs_s D_N Q VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 CK CK_N 1.7222e-16
Cw1 CK D 3.457e-17
Cw2 CK Q_N 3e-18
Cw3 CK VBN 6.352e-17
Cw4 CK VDD 2.31e-18
Cw5 CK VSS 5.2587e-16
Cw6 CK cs_s 1.8873e-16
Cw7 CK tail 3.7401e-16
Cw8 CK_N D 1.41e-18
Cw9 CK_N Q 3.946e-17
Cw10 CK_N Q_N 2.76e-18
Cw11 CK_N VBN 8.86e-17
Cw12 CK_N VDD 9.21e-18
Cw13 CK_N VSS 5.9979e-16
Cw14 CK_N cs_h 2.0535e-16
Cw15 CK_N cs_s 1.299e-17
Cw16 CK_N tail 4.6367e-16
Cw17 D D_N 1.8053e-16
Cw18 D Q 7.096e-17
Cw19 D Q_N 2.3344e-16
Cw20 D VBN 2.042e-17
Cw21 D VDD 8.999e-17
Cw22 D VSS 8.0774e-16
Cw23 D cs_h 2.47e-18
Cw24 D cs_s 5.6602e-16
Cw25 D net_7_23_10_28 1.884e-17
Cw26 D tail 1.62e-17
Cw27 D_N Q 1.7651e-16
Cw28 D_N Q_N 2.68e-18
Cw29 D_N VBN 4.53e-18
Cw30 D_N VDD 6.978e-17
Cw31 D_N VSS 7.3351e-16
Cw32 D_N cs_s 4.1837e-16
Cw33 Q Q_N 4.05088e-15
Cw34 Q VBN 1.016e-17
Cw35 Q VDD 1.24676e-15
Cw36 Q VSS 9.4135e-16
Cw37 Q cs_h 1.44212e-15
Cw38 Q cs_s 1.07025e-15
Cw39 Q net_10_36_10_28 8.092e-17
Cw40 Q net_7_23_10_28 4.571e-17
Cw41 Q tail 1.061e-17
Cw42 Q_N VBN 8.76e-18
Cw43 Q_N VDD 3.0739e-16
Cw44 Q_N VSS 1.12459e-15
Cw45 Q_N cs_h 1.71413e-15
Cw46 Q_N cs_s 1.18524e-15
Cw47 Q_N net_10_36_10_28 8.62e-18
Cw48 Q_N net_7_23_10_28 2.949e-17
Cw49 Q_N tail 6.8e-18
Cw50 VBN VSS 5.18265e-15
Cw51 VBN cs_h 1.109e-17
Cw52 VBN cs_s 1.148e-17
Cw53 VBN tail 1.01861e-15
Cw54 VDD VSS 7.6249e-16
Cw55 VDD cs_s 7.24e-18
Cw56 VDD net_10_36_10_28 2.4231e-16
Cw57 VDD net_7_23_10_28 2.4231e-16
Cw58 VSS cs_h 4.3136e-16
Cw59 VSS cs_s 4.6904e-16
Cw60 VSS net_10_36_10_28 3.315e-17
Cw61 VSS net_7_23_10_28 3.315e-17
Cw62 VSS tail 2.31698e-15
Cw63 cs_h cs_s 4.375e-17
Cw64 cs_h net_10_36_10_28 1.55e-18
Cw65 cs_h tail 1.48284e-15
Cw66 cs_s net_7_23_10_28 1.55e-18
Cw67 cs_s tail 1.47895e-15
Rfloat0 net_10_36_10_28 0 1e15
Rfloat1 net_7_23_10_28 0 1e15
.ends ubx_lat_st
