* ubx_bias, extracted by Magic
* copied from build/extracted/ubx_bias.spice in the tree of commit 7c23b6c
.subckt ubx_bias IREF VBN VDD VSS
X0 VSS VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=24.9576p ps=0.24352m w=2u l=0.5u pre_layout=0
X1 VBN IREF VDD rppd l=2.41u w=0.5u
X2 VSS VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X3 VSS VBN VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.5u pre_layout=0
X4 VSS VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X5 VSS IREF IREF VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X6 VSS VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X7 IREF IREF VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X8 VSS VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X9 VSS VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X10 VSS VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X11 VSS VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X12 VSS VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
Cw0 IREF VBN 1.6886e-16
Cw1 IREF VDD 2.8879e-16
Cw2 IREF VSS 1.1356e-15
Cw3 IREF net_4_795_9_93 1.65e-17
Cw4 VBN VDD 2.7647e-16
Cw5 VBN VSS 5.19943e-15
Cw6 VBN net_4_795_9_93 7.39e-17
Cw7 VDD VSS 5.6065e-16
Cw8 VDD net_4_795_9_93 2.3501e-16
Cw9 VSS net_4_795_9_93 4.885e-17
Rfloat0 net_4_795_9_93 0 1e15
.ends ubx_bias
