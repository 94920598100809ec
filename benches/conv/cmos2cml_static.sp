
* CONVERTER UNDER TEST ON ITS OWN SUPPLY, DRIVING ONE ubx_buf
vdut vdut 0 {vdd}
va a 0 %vdd
xdut a y y_n vbn vdut 0 ubx_cmos2cml
xbuf y y_n z z_n vbn vdd 0 ubx_buf

* INPUT CHARGE
* A second converter, its input ramped from rail to rail by an ideal source, rising at 100 ps and falling at 1.1 ns
vq q 0 pulse(0 %vdd 100p 40p 40p 960p 4n)
xcharge q yq yq_n vbn vdd 0 ubx_cmos2cml
xbuf_q yq yq_n zq zq_n vbn vdd 0 ubx_buf

.control
op
let y_high = v(y)
let y_n_low = v(y_n)
let supply_high = -i(vdut)
print y_high y_n_low supply_high
alter va dc = 0
op
let y_low = v(y)
let y_n_high = v(y_n)
let supply_low = -i(vdut)
print y_low y_n_high supply_low

* CHARGE INTO THE INPUT OVER EACH EDGE
tran 0.5p 2.2n 0 2p
meas tran a_rise integ i(vq) from=50p to=1.05n
meas tran a_fall integ i(vq) from=1.05n to=2.05n
.endc
.end
