* two pairs on one output, so the Y_N bus spans the Y bus and one of them takes Metal2 jumpers
.subckt twotrack A A_N B B_N Y Y_N VBN VDD VSS
XT CS VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM1 Y_N A CS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM2 Y A_N CS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM3 Y_N B CS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM4 Y B_N CS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XL1 Y_N VDD VDD rppd w=0.5u l=2.41u
XL2 Y VDD VDD rppd w=0.5u l=2.41u
.ends twotrack
