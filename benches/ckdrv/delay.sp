* SHAPER AND DRIVER, SO THE INPUT EDGE IS A CML EDGE
vin a0 0 pulse({vdd-0.4} {vdd} 100p 10p 10p 490p 1n)
vin_n a0_n 0 pulse({vdd} {vdd-0.4} 100p 10p 10p 490p 1n)
xshape a0 a0_n a1 a1_n vbn vdd 0 ubx_buf
xdrive a1 a1_n a a_n vbn vdd 0 ubx_buf

.control
tran 0.5p 2.2n 0 0.5p
let din = v(a) - v(a_n)
let dout = v(y) - v(y_n)

* second edges only, after the start-up of the chain
meas tran in_rise when din=0 rise=1 td=1n
meas tran out_rise when dout=0 rise=1 td=1n
meas tran in_fall when din=0 fall=1 td=1n
meas tran out_fall when dout=0 fall=1 td=1n
let delay_rise = out_rise - in_rise
let delay_fall = out_fall - in_fall
print delay_rise delay_fall

* 20 and 80 per cent of each output's own levels, taken before the second falling and rising input edges
meas tran y_high find v(y) at=1.55n
meas tran y_low find v(y) at=1.05n
meas tran y_n_high find v(y_n) at=1.05n
meas tran y_n_low find v(y_n) at=1.55n
let y_20 = y_low + 0.2 * (y_high - y_low)
let y_80 = y_low + 0.8 * (y_high - y_low)
let y_n_20 = y_n_low + 0.2 * (y_n_high - y_n_low)
let y_n_80 = y_n_low + 0.8 * (y_n_high - y_n_low)
meas tran y_rise trig v(y) val=$&y_20 rise=1 td=1n targ v(y) val=$&y_80 rise=1 td=1n
meas tran y_fall trig v(y) val=$&y_80 fall=1 td=1n targ v(y) val=$&y_20 fall=1 td=1n
meas tran y_n_rise trig v(y_n) val=$&y_n_20 rise=1 td=1n targ v(y_n) val=$&y_n_80 rise=1 td=1n
meas tran y_n_fall trig v(y_n) val=$&y_n_80 fall=1 td=1n targ v(y_n) val=$&y_n_20 fall=1 td=1n
.endc
.end
