* ubx_cmos2cml: CMOS to CML converter, Y = A
.subckt ubx_cmos2cml A Y Y_N VBN VDD VSS
* two inverters give both rail-to-rail phases of A, which switch the pair fully
XN3 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN4 AP AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP4 AP AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 Y_N AP CS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN2 Y AN CS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* tail, two units of the ubx_bias diode; one unit needs 8 kohm loads and keeps only 336 mV at 2.5 GHz
* rppd loads in the NWell band, 4.25 kohm each for 400 mV at the two-unit tail
XR1 Y_N VDD VDD rppd w=0.5u l=8.1u
XR2 Y VDD VDD rppd w=0.5u l=8.1u
.ends ubx_cmos2cml
