* Ideal ubx_bias and ubx_buf with the cells' ports, set by the including deck's parameters: loads ry and ryn,
* tail current itail with slope gm in VBN, static VBN vbn0, and VBN's offset shift and 20 GHz sine amp in a transient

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
