* an eight-finger tail a little wider than the two loads with their margins
.subckt close_rows A A_N Y Y_N VBN VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM3 CS VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8
XR1 Y_N VDD VDD rppd w=0.5u l=2.41u
XR2 Y VDD VDD rppd w=0.5u l=2.41u
.ends close_rows
