* ubx_ckdrv %bench at %corner
.lib cornerMOSlv.lib %mos
.lib cornerRES.lib %res
.temp %temp
.param vdd=%vdd
.include %ckdrv
.include %buf
.include %bias
.include %lat

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vdd 0 ubx_bias

* DRIVER UNDER TEST ON ITS OWN SUPPLY
* Its load is the clock pair of one ubx_lat_st, whose D stays high, and 2.4 fF of wiring on each pin.
vdut vdut 0 {vdd}
xdut a a_n y y_n vbn vdut 0 ubx_ckdrv
xlat dl dl_n y y_n q q_n vbn vdd 0 ubx_lat_st
vdl dl 0 {vdd}
vdl_n dl_n 0 {vdd-0.4}
ca a 0 2.4f
ca_n a_n 0 2.4f
cy y 0 2.4f
cy_n y_n 0 2.4f

