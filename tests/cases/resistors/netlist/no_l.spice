.subckt no_l Y VDD VSS
XR1 Y VDD VDD rppd w=0.5u
.ends no_l
