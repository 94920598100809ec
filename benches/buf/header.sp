* ubx_buf %bench at %corner
.lib cornerMOSlv.lib %mos
.lib cornerRES.lib %res
.temp %temp
.param vdd=%vdd
.include %buf
.include %bias

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vdd 0 ubx_bias
