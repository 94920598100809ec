* INPUTS AT THE DATA LEVELS
va a 0 %high
va_n a_n 0 %low

.control
op
let y_high = v(y)
let y_n_low = v(y_n)
let supply_high = -i(vdut)
print y_high y_n_low supply_high
%heads_high
alter va dc = %low
alter va_n dc = %high
op
let y_low = v(y)
let y_n_high = v(y_n)
let supply_low = -i(vdut)
print y_low y_n_high supply_low
%heads_low
alter va dc = %mid
alter va_n dc = %mid
op
%heads_crossing

* IREF 15 PER CENT LOW
alter iref dc = %iref_low
alter va dc = %high
alter va_n dc = %low
op
let y_high_iref_low = v(y)
let y_n_low_iref_low = v(y_n)
print y_high_iref_low y_n_low_iref_low
alter va dc = %low
alter va_n dc = %high
op
let y_low_iref_low = v(y)
let y_n_high_iref_low = v(y_n)
print y_low_iref_low y_n_high_iref_low
.endc
.end
