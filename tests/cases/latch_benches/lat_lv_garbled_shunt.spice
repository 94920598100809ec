* ubx_lat_lv whose sampling shunt has a width that the N_eff sweep cannot scale
.subckt ubx_lat_lv D D_N CK CK_N Q Q_N VBN VDD VSS
XTS CS_S VBN VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6
XTH CS_H VBN VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6
XS1 Q_N D CS_S VSS sg13_lv_nmos w=4u l=0.13u ng=1
XS2 Q D_N CS_S VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSS VDD CK_N CS_S VSS sg13_lv_nmos w={shunt_width} l=0.13u ng=16
XH1 Q_N Q CS_H VSS sg13_lv_nmos w=16u l=0.13u ng=4
XH2 Q Q_N CS_H VSS sg13_lv_nmos w=16u l=0.13u ng=4
XSH VDD CK CS_H VSS sg13_lv_nmos w=64u l=0.13u ng=16
XR1 Q_N VDD VDD rppd w=0.5u l=5.15u
XR2 Q VDD VDD rppd w=0.5u l=5.15u
.ends ubx_lat_lv
