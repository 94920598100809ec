.subckt cell A Y VDD VSS
XM1 Y A VSS VSS nokit_nfet w=2u l=0.13u ng=1
.ends cell
