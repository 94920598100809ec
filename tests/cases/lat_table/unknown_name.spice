* ubx_lat_st with its name changed to ubx_lat_xx, a latch that the table does not know
.subckt ubx_lat_xx D D_N CK CK_N Q Q_N VBN VDD VSS
* tail, seven units of the ubx_bias diode
XT TAIL VBN VSS VSS sg13_lv_nmos w=28u l=0.5u ng=14
* clock pair, driven by a wider clock whose low level sits well below the data's, so the off device leaks little
XC1 CS_S CK TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=6
XC2 CS_H CK_N TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=6
* sampling pair; an odd finger count lets both pairs share one diffusion strip
XS1 Q_N D CS_S VSS sg13_lv_nmos w=9u l=0.13u ng=9
XS2 Q D_N CS_S VSS sg13_lv_nmos w=9u l=0.13u ng=9
* cross-coupled hold pair
XH1 Q_N Q CS_H VSS sg13_lv_nmos w=9u l=0.13u ng=9
XH2 Q Q_N CS_H VSS sg13_lv_nmos w=9u l=0.13u ng=9
* rppd loads in the NWell band: l = 2.09u gives 1201 ohm, 400 mV at the 334 uA that the tail carries at the typical corner
XR1 Q_N VDD VDD rppd w=0.5u l=2.09u
XR2 Q VDD VDD rppd w=0.5u l=2.09u
.ends ubx_lat_xx
