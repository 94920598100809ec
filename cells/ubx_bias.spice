* ubx_bias: tail reference mirror, VBN from IREF
.subckt ubx_bias IREF VBN VDD VSS
* diode, one tail unit at the tails' length and finger width
XM1 IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* MOS decoupling capacitor, 10 um2 of gate on VBN over a channel on VSS
XM2 VSS VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
* series rppd from the diode to the VBN track; no DC current flows, so VBN equals the diode voltage
XR1 VBN IREF VDD rppd w=0.5u l=2.41u
.ends ubx_bias
