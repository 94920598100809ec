* stand-ins written with VBN left out of ubx_lat_st's ports, so its instance has one node too many
.subckt ubx_bias IREF VBN VDD VSS
rref IREF VSS 10k
vout VBN VSS dc {vbn0}
.ends ubx_bias

.subckt ubx_lat_st D D_N CK CK_N Q Q_N VDD VSS
ry VDD Q {ry}
ryn VDD Q_N {ryn}
bsample_n Q_N VSS i = {isample} * (1 + tanh((v(D) - v(D_N)) / 0.02)) / 2
bsample Q VSS i = {isample} * (1 - tanh((v(D) - v(D_N)) / 0.02)) / 2
.ends ubx_lat_st
