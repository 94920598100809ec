* a low-voltage latch pair with N = 2 shunts: inner VDD diffusions, three nets over the pairs, clock pins far apart
.subckt lv_pair D D_N CK CK_N Q Q_N VBN VDD VSS
XT1 CS_S VBN VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6
XT2 CS_H VBN VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6
XS1 Q_N D CS_S VSS sg13_lv_nmos w=6u l=0.13u ng=3
XS2 Q D_N CS_S VSS sg13_lv_nmos w=6u l=0.13u ng=3
XSH1 VDD CK_N CS_S VSS sg13_lv_nmos w=12u l=0.13u ng=6
XH1 Q_N Q CS_H VSS sg13_lv_nmos w=6u l=0.13u ng=3
XH2 Q Q_N CS_H VSS sg13_lv_nmos w=6u l=0.13u ng=3
XSH2 VDD CK CS_H VSS sg13_lv_nmos w=12u l=0.13u ng=6
XR1 Q_N VDD VDD rppd w=0.5u l=4.98u
XR2 Q VDD VDD rppd w=0.5u l=4.98u
.ends lv_pair
