* CML xor2 with split A fingers
.subckt xor2 A A_N B B_N Y Y_N VBN VDD VSS
XT TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=5
XB1 C1 B TAIL VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
XB2 C2 B_N TAIL VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
XA1 Y_N A C1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=3
XA2 Y A_N C1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=3
XA3 Y A C2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=3
XA4 Y_N A_N C2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=3
XL1 Y_N VDD VDD rppd w=0.5u l=2.41u
XL2 Y VDD VDD rppd w=0.5u l=2.41u
.ends xor2
