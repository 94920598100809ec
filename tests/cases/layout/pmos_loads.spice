* widest_first with a PMOS load row, gated by LOAD_GATE, for the PMOS row's placement
.subckt pmos_loads A A_N Y Y_N VBN LOAD_GATE VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XM3 CS VBN VSS VSS sg13_lv_nmos w=8u l=0.52u ng=8
XM4 Y_N LOAD_GATE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XM5 Y LOAD_GATE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends pmos_loads
