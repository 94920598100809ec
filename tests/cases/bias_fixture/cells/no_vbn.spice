* a diode without a VBN port
.subckt no_vbn IREF VDD VSS
XM1 IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
.ends no_vbn
