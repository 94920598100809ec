* ubx_buf stand-in alone: a bench that instantiates ubx_bias must fail on it
.subckt ubx_buf A A_N Y Y_N VBN VDD VSS
ry VDD Y {ry}
ryn VDD Y_N {ryn}
bleft Y_N VSS i = {itail} * (1 + tanh((v(A) - v(A_N)) / 0.02)) / 2
bright Y VSS i = {itail} * (1 - tanh((v(A) - v(A_N)) / 0.02)) / 2
.ends ubx_buf
