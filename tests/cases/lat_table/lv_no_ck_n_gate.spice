* ubx_lat_lv with its sampling shunt gated by CK, so no device has its gate on CK_N
.subckt ubx_lat_lv D D_N CK CK_N Q Q_N VBN VDD VSS
* one tail for each pair, three units of the ubx_bias diode each
XTS CS_S VBN VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6
XTH CS_H VBN VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6
* sampling pair, and its shunt N = 16 times a pair device, which takes the pair's current while CK is low
XS1 Q_N D CS_S VSS sg13_lv_nmos w=4u l=0.13u ng=1
XS2 Q D_N CS_S VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSS VDD CK CS_S VSS sg13_lv_nmos w=64u l=0.13u ng=16
* cross-coupled hold pair, and its shunt, as wide as the sampling shunt so that CK and CK_N load alike
XH1 Q_N Q CS_H VSS sg13_lv_nmos w=16u l=0.13u ng=4
XH2 Q Q_N CS_H VSS sg13_lv_nmos w=16u l=0.13u ng=4
XSH VDD CK CS_H VSS sg13_lv_nmos w=64u l=0.13u ng=16
* rppd loads in the NWell band: l = 5.15u drops about 426 mV at a 150 uA tail at the typical corner
XR1 Q_N VDD VDD rppd w=0.5u l=5.15u
XR2 Q VDD VDD rppd w=0.5u l=5.15u
.ends ubx_lat_lv
