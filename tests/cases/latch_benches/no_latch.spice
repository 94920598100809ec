* ubx_bias stand-in alone: a bench that instantiates ubx_lat_st must fail on it
.subckt ubx_bias IREF VBN VDD VSS
rref IREF VSS 10k
vout VBN VSS dc {vbn0}
.ends ubx_bias
