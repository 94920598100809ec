* two single-finger gates around one upward diffusion: A's contact takes it, so B's goes past the row's end
.subckt two_gates A B Y VBN VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR1 Y VDD VDD rppd w=0.5u l=2.41u
.ends two_gates
