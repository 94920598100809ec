* Ideal stand-ins for ubx_bias and ubx_buf with the cells' ports. The deck that includes them sets
* ry, ryn (load resistors), itail, gm (tail current and its slope in VBN), vbn0 (static VBN), and
* shift and amp (VBN's offset and its 20 GHz sine amplitude during a transient).

.subckt ubx_bias IREF VBN VDD VSS
rref IREF VSS 10k
vout VBN VSS dc {vbn0} sin({vbn0 + shift} {amp} 20g)
.ends ubx_bias

* The tail steers to the side whose input is higher, as in the real pair.
.subckt ubx_buf A A_N Y Y_N VBN VDD VSS
ry VDD Y {ry}
ryn VDD Y_N {ryn}
bleft Y_N VSS i = ({itail} + {gm} * (v(VBN) - {vbn0})) * (1 + tanh((v(A) - v(A_N)) / 0.02)) / 2
bright Y VSS i = ({itail} + {gm} * (v(VBN) - {vbn0})) * (1 - tanh((v(A) - v(A_N)) / 0.02)) / 2
.ends ubx_buf
