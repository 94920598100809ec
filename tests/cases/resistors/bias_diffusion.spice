* a diode straight on VBN, whose diffusion would need the bias track
.subckt bias_diffusion IREF VBN VDD VSS
XM1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XR1 VBN IREF VDD rppd w=0.5u l=2.41u
.ends bias_diffusion
