
* CONVERTER UNDER TEST ON ITS OWN SUPPLY, AT THE LEVELS OF ubx_lat_st
vdut vdut 0 {vdd}
va a 0 %high
va_n a_n 0 %low
xdut a a_n y vbn vdut 0 ubx_cml2cmos
xload1 out1 y vdd 0 sg13g2_inv_1

* INPUT CHARGE
* A second converter, its inputs ramped over the declared levels (%swing V) by ideal sources, rising at 100 ps
* and falling at 1.1 ns.
vq q 0 pulse(%from %to 100p 30p 30p 970p 4n)
vq_n q_n 0 pulse(%to %from 100p 30p 30p 970p 4n)
xcharge q q_n yq vbn vdd 0 ubx_cml2cmos
xload_q1 outq1 yq vdd 0 sg13g2_inv_1
xload_q2 outq2 yq vdd 0 sg13g2_inv_1
xload_q3 outq3 yq vdd 0 sg13g2_inv_1
xload_q4 outq4 yq vdd 0 sg13g2_inv_1

.control
op
let x_high = v(xdut.x)
let supply_high = -i(vdut)
print x_high supply_high
alter va dc = %low
alter va_n dc = %high
op
let x_low = v(xdut.x)
let supply_low = -i(vdut)
print x_low supply_low

* TRIP POINT, WHERE X AND XB CROSS AS A SWEEPS THROUGH A_N
alter va_n dc = %mid
dc va %low %high 0.1m
let inverter = v(xdut.x) - v(xdut.xb)
meas dc trip find v(xdut.x) when inverter=0

* CHARGE INTO EACH INPUT OVER EACH EDGE
tran 0.5p 2.2n 0 2p
meas tran a_rise integ i(vq) from=50p to=1.05n
meas tran a_fall integ i(vq) from=1.05n to=2.05n
meas tran a_n_fall integ i(vq_n) from=50p to=1.05n
meas tran a_n_rise integ i(vq_n) from=1.05n to=2.05n
.endc
.end
