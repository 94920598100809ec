.subckt fractional_ng A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1.5
.ends fractional_ng
