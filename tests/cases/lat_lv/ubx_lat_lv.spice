* ubx_lat_lv at N = 2, the first build that the specification asks for; its swing misses the floor
.subckt ubx_lat_lv D D_N CK CK_N Q Q_N VBN VDD VSS
* one tail for each pair, three units of the ubx_bias diode each
XTS CS_S VBN VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6
XTH CS_H VBN VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6
* sampling pair, and its shunt N = 2 times a pair device, which takes the pair's current while CK is low
XS1 Q_N D CS_S VSS sg13_lv_nmos w=4u l=0.13u ng=1
XS2 Q D_N CS_S VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSS VDD CK_N CS_S VSS sg13_lv_nmos w=8u l=0.13u ng=2
* cross-coupled hold pair, 32 um so that it keeps its state at the slow corner, and its shunt
XH1 Q_N Q CS_H VSS sg13_lv_nmos w=32u l=0.13u ng=8
XH2 Q Q_N CS_H VSS sg13_lv_nmos w=32u l=0.13u ng=8
XSH VDD CK CS_H VSS sg13_lv_nmos w=64u l=0.13u ng=16
* rppd loads: l = 4.82u drops about 400 mV at a 150 uA tail at the typical corner
XR1 Q_N VDD VDD rppd w=0.5u l=4.82u
XR2 Q VDD VDD rppd w=0.5u l=4.82u
.ends ubx_lat_lv
