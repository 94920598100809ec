* 3.5 um loads make the resistor row at the top the widest
.subckt widest_last A A_N Y Y_N VBN VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM3 CS VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
XR1 Y_N VDD VDD rppd w=0.5u l=3.5u
XR2 Y VDD VDD rppd w=0.5u l=3.5u
.ends widest_last
