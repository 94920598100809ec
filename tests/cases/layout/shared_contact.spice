* three single-finger gates on one output: B sits between A and C, whose contacts take both upward diffusions
.subckt shared_contact A B C Y VBN VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM3 Y C VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR1 Y VDD VDD rppd w=0.5u l=2.41u
.ends shared_contact
