* The diode XD has an upward diffusion on X and one on its own drain D; its contact must take D.
* XA, a capacitor on B, only fills the row under it.
.subckt tie_off_bus B D X VDD VSS
XA VSS B VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
XD D D X VSS sg13_lv_nmos w=2u l=0.5u ng=1
XR1 X VDD VDD rppd w=0.5u l=2.41u
XR2 D VDD VDD rppd w=0.5u l=2.41u
.ends tie_off_bus
