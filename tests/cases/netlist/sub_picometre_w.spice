.subckt sub_picometre_w A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.4p l=0.13u
.ends sub_picometre_w
