.subckt good Y VDD VSS
XR1 Y VDD VDD rppd w=0.5u l=2.41u b=0 m=1
.ends good
