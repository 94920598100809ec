.subckt resistor A Y VDD VSS
R1 Y VDD 1k
.ends resistor
