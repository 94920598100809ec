* Ideal ubx_lat_lv with the cell's ports, as ideal_latch.spice models ubx_lat_st, from parameters with an lv_ prefix.
* lv_gclock adds to the sampling current in proportion to how far the clock's high level sits above vdd - 0.035,
* so the pass with CK high at vdd differs from the one at the lowest library high.

.subckt ubx_lat_lv D D_N CK CK_N Q Q_N VBN VDD VSS
ry VDD Q {lv_ry}
ryn VDD Q_N {lv_ryn}
bsample_n Q_N VSS i = (({lv_isample} + {lv_gclock} * (max(v(CK), v(CK_N)) - v(VDD) + 0.035)) * (1 + tanh((v(CK) - v(CK_N)) / 0.02)) / 2 + {lv_ileak} * (1 - tanh((v(CK) - v(CK_N)) / 0.02)) / 2) * (1 + tanh((v(D) - v(D_N)) / 0.02)) / 2
bsample Q VSS i = (({lv_isample} + {lv_gclock} * (max(v(CK), v(CK_N)) - v(VDD) + 0.035)) * (1 + tanh((v(CK) - v(CK_N)) / 0.02)) / 2 + {lv_ileak} * (1 - tanh((v(CK) - v(CK_N)) / 0.02)) / 2) * (1 - tanh((v(D) - v(D_N)) / 0.02)) / 2
bhold_n Q_N VSS i = {lv_ihold} * (1 - tanh((v(CK) - v(CK_N)) / 0.02)) / 2 * (1 + tanh((v(Q) - v(Q_N)) / 0.02)) / 2
bhold Q VSS i = {lv_ihold} * (1 - tanh((v(CK) - v(CK_N)) / 0.02)) / 2 * (1 - tanh((v(Q) - v(Q_N)) / 0.02)) / 2
.ends ubx_lat_lv
