* %cell %bench at %corner
.lib cornerMOSlv.lib %mos
.lib cornerRES.lib %res
.temp %temp
.param vdd=%vdd
.include sg13g2_stdcell.spice
%includes

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vdd 0 ubx_bias
