
* INPUT CAPACITANCE BY RC DELAY
* A steps from rail to rail behind %resistance ohm.
vs s 0 pulse(%from %to 100p 1p 1p 10n 20n)
rs s a %resistance
xdut a y y_n vbn vdd 0 ubx_cmos2cml
xbuf y y_n z z_n vbn vdd 0 ubx_buf

.control
tran 0.1p 2n 0 0.5p
meas tran a_t10 when v(a)=%p10 rise=1
meas tran a_t90 when v(a)=%p90 rise=1
.endc
.end
