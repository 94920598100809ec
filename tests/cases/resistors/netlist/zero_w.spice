.subckt zero_w Y VDD VSS
XR1 Y VDD VDD rppd w=0 l=2.41u
.ends zero_w
