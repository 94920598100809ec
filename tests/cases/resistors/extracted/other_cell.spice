* loads, extracted by Magic
.subckt other A Y VDD VSS
X5 VDD Y VDD rppd l=2.41u w=0.5u
.ends other
