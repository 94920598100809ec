.subckt extra_net Y VDD VSS
XR1 Y VDD VDD VSS rppd w=0.5u l=2.41u
.ends extra_net
