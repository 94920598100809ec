.subckt picometre_w A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1p l=0.13u
.ends picometre_w
