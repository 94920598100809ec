* IREF drives a gate only, so its node has no DC path
.subckt open_bias IREF VBN VDD VSS
XM1 VBN IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
R1 VBN VDD 10k
.ends open_bias
