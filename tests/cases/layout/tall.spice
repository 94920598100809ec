* The loads keep a PMOS row, gated by LOAD_GATE: placement fails before any pin is drawn.
.subckt tall A A_N Y Y_N VBN LOAD_GATE VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM2 Y A_N CS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM3 CS VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM4 Y_N LOAD_GATE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XM5 Y LOAD_GATE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
.ends tall
