.subckt garbled_l Y VDD VSS
XR1 Y VDD VDD rppd w=0.5u l=long
.ends garbled_l
