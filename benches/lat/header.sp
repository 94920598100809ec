* %cell %bench at %corner
.lib cornerMOSlv.lib %mos
.lib cornerRES.lib %res
.temp %temp
.param vdd=%vdd
.include %lat
.include %buf
.include %bias
%driver

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vdd 0 ubx_bias

* LATCHES UNDER TEST AND CLOCK DRIVER, EACH ON ITS OWN SUPPLY
vdut vdut 0 {vdd}
vclk vclk 0 {vdd}

%clock
