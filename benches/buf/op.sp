
* BUFFER UNDER TEST, ITS OWN SUPPLY, ONE LOAD
vdut vdut 0 {vdd}
va a 0 {vdd}
van a_n 0 {vdd-0.4}
xdut a a_n y y_n vbn vdut 0 ubx_buf
xload y y_n z z_n vbn vdd 0 ubx_buf

.control
op
let y_high = v(y)
let y_n_low = v(y_n)
let supply_high = -i(vdut)
alter va dc = {vdd-0.4}
alter van dc = {vdd}
op
let y_low = v(y)
let y_n_high = v(y_n)
let supply_low = -i(vdut)
print y_high y_low y_n_high y_n_low supply_high supply_low

* Both inputs sit at the outputs' mid-level, where two complementary edges of an identical driver cross.
let crossing = (y_high + y_low + y_n_high + y_n_low) / 4
alter va dc = crossing
alter van dc = crossing
op
let supply_crossing = -i(vdut)
print crossing supply_crossing
%probes
.endc
.end
