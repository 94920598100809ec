.subckt parallel Y VDD VSS
XR1 Y VDD VDD rppd w=0.5u l=2.41u m=2
.ends parallel
