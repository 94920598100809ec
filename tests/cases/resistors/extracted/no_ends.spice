* loads, extracted by Magic
.subckt loads A Y VDD VSS
X5 VDD Y VDD rppd l=2.41u w=0.5u
