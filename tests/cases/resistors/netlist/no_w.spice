.subckt no_w Y VDD VSS
XR1 Y VDD VDD rppd l=2.41u
.ends no_w
