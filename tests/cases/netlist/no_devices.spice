.subckt no_devices A Y VDD VSS
.ends no_devices
