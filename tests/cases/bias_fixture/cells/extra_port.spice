* a port that the bias bench has no source for
.subckt extra_port IREF VBN VBP VDD VSS
XM1 IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
R1 IREF VBN 1
R2 VBP VSS 1
.ends extra_port
