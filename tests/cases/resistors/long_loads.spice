* 3.7 um loads make the resistor row the widest, 60 nm inside 21 sites with the kit table
.subckt long_loads A A_N Y Y_N VBN VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM3 CS VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
XR1 Y_N VDD VDD rppd w=0.5u l=3.7u
XR2 Y VDD VDD rppd w=0.5u l=3.7u
.ends long_loads
