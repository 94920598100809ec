.subckt no_bulk Y VDD VSS
XR1 Y VDD rppd w=0.5u l=2.41u
.ends no_bulk
