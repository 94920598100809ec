* ubx_lat_st with its loads alone
.subckt ubx_lat_st D D_N CK CK_N Q Q_N VBN VDD VSS
X6 Q_N VDD VDD rppd l=2.09u w=0.5u
X7 VDD Q VDD rppd l=2.09u w=0.5u
Cw0 Q Q_N 3e-18
.ends ubx_lat_st
