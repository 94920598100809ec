* ubx_lat_st with an element that neither a schematic nor Magic writes for this cell
.subckt ubx_lat_st D D_N CK CK_N Q Q_N VBN VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos w=2u l=0.5u
L1 Q VDD 1n
.ends ubx_lat_st
