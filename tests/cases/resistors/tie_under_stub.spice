* an 8.8 um filter resistor puts its VBN end over the diode's tie on the inner net N
.subckt tie_under_stub VBN VDD VSS
XM1 N N VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM2 VSS VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
XR1 N VBN VDD rppd w=0.5u l=8.8u
.ends tie_under_stub
