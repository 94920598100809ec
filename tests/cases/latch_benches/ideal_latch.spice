* Ideal ubx_bias and ubx_lat_st with the cells' ports, set by the including deck's parameters: loads ry and ryn,
* isample and ihold, which the clock steers into the sampling or the hold side, ileak, which the sampling side
* keeps while the clock is low (steered by D, and against it where negative), and ishunt, which each output
* carries while the clock is high. VBN sits at vbn0, so the real clock driver of the bench has its tail current.

.subckt ubx_bias IREF VBN VDD VSS
rref IREF VSS 10k
vout VBN VSS dc {vbn0}
.ends ubx_bias

.subckt ubx_lat_st D D_N CK CK_N Q Q_N VBN VDD VSS
ry VDD Q {ry}
ryn VDD Q_N {ryn}
bsample_n Q_N VSS i = ({isample} * (1 + tanh((v(CK) - v(CK_N)) / 0.02)) / 2 + {ileak} * (1 - tanh((v(CK) - v(CK_N)) / 0.02)) / 2) * (1 + tanh((v(D) - v(D_N)) / 0.02)) / 2
bsample Q VSS i = ({isample} * (1 + tanh((v(CK) - v(CK_N)) / 0.02)) / 2 + {ileak} * (1 - tanh((v(CK) - v(CK_N)) / 0.02)) / 2) * (1 - tanh((v(D) - v(D_N)) / 0.02)) / 2
bhold_n Q_N VSS i = {ihold} * (1 - tanh((v(CK) - v(CK_N)) / 0.02)) / 2 * (1 + tanh((v(Q) - v(Q_N)) / 0.02)) / 2
bhold Q VSS i = {ihold} * (1 - tanh((v(CK) - v(CK_N)) / 0.02)) / 2 * (1 - tanh((v(Q) - v(Q_N)) / 0.02)) / 2
bshunt_n Q_N VSS i = {ishunt} * (1 + tanh((v(CK) - v(CK_N)) / 0.02)) / 2
bshunt Q VSS i = {ishunt} * (1 + tanh((v(CK) - v(CK_N)) / 0.02)) / 2
.ends ubx_lat_st
