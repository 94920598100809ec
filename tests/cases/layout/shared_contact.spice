* two single-finger gates around one upward diffusion
.subckt shared_contact A B Y VBN VBP VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends shared_contact
