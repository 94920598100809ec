.subckt other_resistor Y VDD VSS
XR1 Y VDD VDD rsil w=0.5u l=2.41u
.ends other_resistor
