
* RAIL-TO-RAIL SOURCE WITH 40 ps EDGES
va a 0 pulse(0 {vdd} 100p 40p 40p %width %period)

* CONVERTER UNDER TEST ON ITS OWN SUPPLY, DRIVING ONE ubx_buf LOADED BY ANOTHER
vdut vdut 0 {vdd}
xdut a y y_n vbn vdut 0 ubx_cmos2cml
xbuf y y_n z z_n vbn vdd 0 ubx_buf
xend z z_n e e_n vbn vdd 0 ubx_buf

.control
tran 0.5p %stop 0 1p
let dy = v(y) - v(y_n)

* FIRST INPUT CYCLE AFTER SETTLING
meas tran in_rise when v(a)=%half rise=1 td=%settle
meas tran in_fall when v(a)=%half fall=1 td=$&in_rise
meas tran out_rise when dy=0 rise=1 td=$&in_rise
meas tran out_fall when dy=0 fall=1 td=$&in_fall

* LEVELS OVER THE MEASURED CYCLES
meas tran y_max max v(y) from=%settle to=%end
meas tran y_min min v(y) from=%settle to=%end
meas tran y_n_max max v(y_n) from=%settle to=%end
meas tran y_n_min min v(y_n) from=%settle to=%end
meas tran z_max max v(z) from=%settle to=%end
meas tran z_min min v(z) from=%settle to=%end
meas tran z_n_max max v(z_n) from=%settle to=%end
meas tran z_n_min min v(z_n) from=%settle to=%end

* SUPPLY OVER THE MEASURED CYCLES, ENERGY OVER ONE
meas tran supply avg i(vdut) from=%settle to=%end
meas tran charge integ i(vdut) from=%settle to=%cycle_end
.endc
.end
