* a buffer whose pair shares its tail with a shunt on VDD, so the row holds an inner VDD diffusion
.subckt shunted A A_N S Y Y_N VBN VDD VSS
XT CS VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12
XM1 Y_N A CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XSH VDD S CS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2 Y A_N CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XR1 Y_N VDD VDD rppd w=0.5u l=2.41u
XR2 Y VDD VDD rppd w=0.5u l=2.41u
.ends shunted
