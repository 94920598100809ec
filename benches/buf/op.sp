
* BUFFER UNDER TEST ON ITS OWN SUPPLY
vdut vdut 0 {vdd}
va a 0 %high
van a_n 0 %low
xdut a a_n y y_n vbn vdut 0 ubx_buf

.control
op
let y_high = v(y)
let y_n_low = v(y_n)
let supply_high = -i(vdut)
print y_high y_n_low supply_high
alter va dc = %low
alter van dc = %high
op
let y_low = v(y)
let y_n_high = v(y_n)
let supply_low = -i(vdut)
print y_low y_n_high supply_low
.endc
.end
