* eight load fingers make the top row the widest
.subckt widest_last A A_N Y Y_N VBN VBP VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM3 CS VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM4 Y_N VBP VDD VDD sg13_lv_pmos w=4u l=0.17u ng=4
XM5 Y VBP VDD VDD sg13_lv_pmos w=4u l=0.17u ng=4
.ends widest_last
