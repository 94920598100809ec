* A's only upward diffusion is Y, which it shares with B's finger, so A's contact sits next to B's gate
.subckt edge_contact A B Y Z VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 Z B Y VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR1 Y VDD VDD rppd w=0.5u l=2.41u
XR2 Z VDD VDD rppd w=0.5u l=2.41u
.ends edge_contact
