* clock_driver: level-shifting CML clock driver assumed by the latch benches
* Both loads hang from one shared rppd, which always carries the whole tail, so the outputs sit a fixed
* I*Rshared below VDD and swing I*Rload. It is no library cell yet, so it is simulated from this schematic.
.subckt clock_driver A A_N Y Y_N VBN VDD VSS
* input pair, 3 fingers of 2 um, at the data's levels
XP1 Y_N A CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XP2 Y A_N CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* tail, eleven units of the ubx_bias diode
XT CS VBN VSS VSS sg13_lv_nmos w=44u l=0.5u ng=22
* loads, about 1200 ohm each
XR1 Y_N CM VDD rppd w=1u l=4.4u
XR2 Y CM VDD rppd w=1u l=4.4u
* shared rppd, about 93 ohm; Rppd.e keeps l at 0.5 um or more, which this value meets only at w=3u
XRC CM VDD VDD rppd w=3u l=0.81u
.ends clock_driver
