* ubx_lat_st with a thick-oxide tail, a model that the headroom bench does not probe
.subckt ubx_lat_st D D_N CK CK_N Q Q_N VBN VDD VSS
X0 tail VBN VSS VSS sg13_hv_nmos w=2u l=0.5u
.ends ubx_lat_st
