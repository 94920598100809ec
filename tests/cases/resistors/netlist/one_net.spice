.subckt one_net Y VDD VSS
XR1 Y Y VDD rppd w=0.5u l=2.41u
.ends one_net
