* stand-ins written with VBN left out of ubx_buf's ports, so every instance has one node too many
.subckt ubx_bias IREF VBN VDD VSS
rref IREF VSS 10k
vout VBN VSS dc {vbn0}
.ends ubx_bias

.subckt ubx_buf A A_N Y Y_N VDD VSS
ry VDD Y {ry}
ryn VDD Y_N {ryn}
bleft Y_N VSS i = {itail} * (1 + tanh((v(A) - v(A_N)) / 0.02)) / 2
bright Y VSS i = {itail} * (1 - tanh((v(A) - v(A_N)) / 0.02)) / 2
.ends ubx_buf
