* loads, extracted by Magic
.subckt loads A A_N Y Y_N VBN VDD VSS
X0 cs A_N Y VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 VDD Y VDD rppd w=0.5u
X13 Y_N VDD VDD rppd l=2.41u w=0.5u
Cw0 A A_N 1.5902e-16
Rfloat0 net_2_83_9_93 0 1e15
.ends loads
