
* CML SOURCE OF ubx_lat_st's LEVELS, EACH SIDE BEHIND 1.3 kohm WITH 10 fF OF ITS OWN NODE
vs s 0 pulse({vdd - 0.40} {vdd - 0.04} 100p 30p 30p %width %period)
vs_n s_n 0 pulse({vdd - 0.04} {vdd - 0.40} 100p 30p 30p %width %period)
rs s a 1.3k
rs_n s_n a_n 1.3k
cs a vdd 10f
cs_n a_n vdd 10f

* CONVERTER UNDER TEST ON ITS OWN SUPPLY, INTO FOUR sg13g2_inv_1 INPUTS AND 2 fF OF WIRING
vdut vdut 0 {vdd}
xdut a a_n y vbn vdut 0 ubx_cml2cmos
xload1 out1 y vdd 0 sg13g2_inv_1
xload2 out2 y vdd 0 sg13g2_inv_1
xload3 out3 y vdd 0 sg13g2_inv_1
xload4 out4 y vdd 0 sg13g2_inv_1
cwire y 0 2f

.control
tran 0.5p %stop 0 1p
let din = v(a) - v(a_n)

* FIRST INPUT CYCLE AFTER SETTLING
meas tran in_rise when din=0 rise=1 td=%settle
meas tran in_fall when din=0 fall=1 td=$&in_rise
meas tran in_next when din=0 rise=1 td=$&in_fall
meas tran out_rise when v(y)=%half rise=1 td=$&in_rise
meas tran out_fall when v(y)=%half fall=1 td=$&in_fall
meas tran out_next when v(y)=%half rise=1 td=$&out_fall

* SUPPLY OVER THE MEASURED CYCLES, ENERGY OVER ONE
meas tran supply avg i(vdut) from=%settle to=%end
meas tran charge integ i(vdut) from=%settle to=%cycle_end
.endc
.end
