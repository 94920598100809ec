* the shunt of shunted, with loads that end on no VDD net
.subckt no_vdd_end A A_N S Y Y_N VBN VDD VSS
XT CS VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12
XM1 Y_N A CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XSH VDD S CS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2 Y A_N CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XR1 Y_N Y VDD rppd w=0.5u l=2.41u
XR2 Y_N Y VDD rppd w=0.5u l=2.41u
.ends no_vdd_end
