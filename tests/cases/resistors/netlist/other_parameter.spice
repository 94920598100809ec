.subckt other_parameter Y VDD VSS
XR1 Y VDD VDD rppd w=0.5u l=2.41u ps=0
.ends other_parameter
