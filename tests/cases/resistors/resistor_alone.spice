* one load and no row under it for its output end
.subckt resistor_alone Y VDD VSS
XR1 Y VDD VDD rppd w=0.5u l=2.41u
.ends resistor_alone
