* 3.75 um loads make the resistor row the widest, 40 nm past 21 sites
.subckt longer_loads A A_N Y Y_N VBN VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM3 CS VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
XR1 Y_N VDD VDD rppd w=0.5u l=3.75u
XR2 Y VDD VDD rppd w=0.5u l=3.75u
.ends longer_loads
