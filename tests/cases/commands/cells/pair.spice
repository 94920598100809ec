.subckt pair A A_N Y Y_N VBN VBP VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM3 CS VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM4 Y_N VBP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM5 Y VBP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends pair
