* a diode on a model that no library defines, so ngspice stops
.subckt missing_model IREF VBN VDD VSS
XM1 IREF IREF VSS VSS missing_nmos w=4u l=0.5u ng=2
R1 IREF VBN 1
.ends missing_model
