* bias: ubx_buf swing with its tail mirrored from ubx_bias at 50 uA
.param vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vdd 0 ubx_bias

* BUFFER
* vload carries the buffer's whole supply current, which is its tail current
vload vdd vdd_buf 0
va a 0 {vdd}
van a_n 0 {vdd - 0.4}
xdut a a_n y y_n vbn vdd_buf 0 ubx_buf

.control
* state 1, A high
op

* state 2, A low
let high = v(vdd)
let low = v(vdd) - 0.4
alter va dc = low
alter van dc = high
op
let vbn_v = op1.v(vbn)
let tail_high_ua = 1e6 * op1.i(vload)
let tail_low_ua = 1e6 * i(vload)

* single-ended swing of each output, high level from one state and low level from the other
let swing_y_mv = 1000 * (op1.v(y) - v(y))
let swing_y_n_mv = 1000 * (v(y_n) - op1.v(y_n))
let swing_least_mv = swing_y_mv
if swing_y_n_mv < swing_least_mv
  let swing_least_mv = swing_y_n_mv
end

* The judged error is the larger absolute error of the two outputs, since a signed error passes any low
* swing and the least swing alone passes an output that swings too far.
let swing_error_signed_pct = 100 * (swing_y_mv - 400) / 400
let error_y_n = 100 * (swing_y_n_mv - 400) / 400
if abs(error_y_n) > abs(swing_error_signed_pct)
  let swing_error_signed_pct = error_y_n
end
let swing_error_pct = abs(swing_error_signed_pct)
print vbn_v tail_high_ua tail_low_ua
print swing_y_mv swing_y_n_mv swing_least_mv swing_error_pct swing_error_signed_pct
.endc
.end
