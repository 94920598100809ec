.subckt bent Y VDD VSS
XR1 Y VDD VDD rppd w=0.5u l=2.41u b=1
.ends bent
