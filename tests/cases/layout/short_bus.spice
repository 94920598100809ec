* A one-finger pair of 0.92 um gates spans exactly what two 0.5 um loads span, so each output end
* of the loads sits over the pair's strap of the same net and each bus is one strap wide.
.subckt short_bus A A_N Y Y_N VBN VDD VSS
XM1 Y_N A CS VSS sg13_lv_nmos w=1u l=0.92u ng=1
XM2 Y A_N CS VSS sg13_lv_nmos w=1u l=0.92u ng=1
XM3 CS VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
XR1 Y_N VDD VDD rppd w=0.5u l=0.5u
XR2 Y VDD VDD rppd w=0.5u l=0.5u
.ends short_bus
