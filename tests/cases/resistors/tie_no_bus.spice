* the diode's drain D runs down to XA, so no bus of D lies above its row
.subckt tie_no_bus B D VDD VSS
XA D B VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
XD X D D VSS sg13_lv_nmos w=2u l=0.5u ng=2
XR1 X VDD VDD rppd w=0.5u l=2.41u
.ends tie_no_bus
