* one resistor from VBN to VDD and no transistor row under it
.subckt resistor_first VBN VDD VSS
XR1 VBN VDD VDD rppd w=0.5u l=2.41u
.ends resistor_first
