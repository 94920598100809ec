* cml2cmos: duty of ubx_cml2cmos into four sg13g2_inv_1 inputs, and the trip-point margin of its node X
.param vdd=1.2
.include sg13g2_stdcell.spice

* RATES
* A quarter of the specified fmax and a quarter of the fmax that the design review takes (row C2), in GHz. They
* are picked from vdd, because the two corners differ in it (1.2 V typ, 1.08 V slow); a new corner needs its own.
.param rate_low = {vdd > 1.14 ? 2.5 : 1.5}
.param rate_high = {vdd > 1.14 ? 3.0 : 2.0}
.param edge = 30p
vrate_low rate_low 0 {rate_low}
vrate_high rate_high 0 {rate_high}

* CML SOURCES
* Each side is a pulse behind the source resistance with 10 fF of its own node. lat has the levels of ubx_lat_st,
* div those of the second divider, with its larger load resistance.
.param lat_high = 0.04
.param lat_low = 0.40
.param lat_r = 1.3k
.param div_high = 0.05
.param div_low = 0.75
.param div_r = 3.5k

* SUPPLY
vdd vdd 0 {vdd}

* STATIC CONVERTER
* A is swept for the trip point and set to the lat levels for X in both states.
iref vdd iref 50u
xbias iref vbn vdd 0 ubx_bias
va a 0 {vdd - lat_high}
va_n a_n 0 {vdd - lat_low}
xdut a a_n y vbn vdd 0 ubx_cml2cmos
xload1 out1 y vdd 0 sg13g2_inv_1

* SWITCHED CONVERTERS, ONE FOR EACH SOURCE AND RATE
* Each has its own bias, so that no tail disturbs another's VBN.
.subckt duty_converter y vdd high=0.04 low=0.40 r=1.3k rate=2.5
vs s 0 pulse({vdd - low} {vdd - high} 100p {edge} {edge} {0.5e-9 / rate - edge} {1e-9 / rate})
vs_n s_n 0 pulse({vdd - high} {vdd - low} 100p {edge} {edge} {0.5e-9 / rate - edge} {1e-9 / rate})
rs s a {r}
rs_n s_n a_n {r}
cs a vdd 10f
cs_n a_n vdd 10f
iref vdd iref 50u
xbias iref vbn vdd 0 ubx_bias
xdut a a_n y vbn vdd 0 ubx_cml2cmos
* four counter inputs and 2 fF of wiring
xload1 out1 y vdd 0 sg13g2_inv_1
xload2 out2 y vdd 0 sg13g2_inv_1
xload3 out3 y vdd 0 sg13g2_inv_1
xload4 out4 y vdd 0 sg13g2_inv_1
cwire y 0 2f
.ends duty_converter

xlat_low y_lat_low vdd duty_converter high={lat_high} low={lat_low} r={lat_r} rate={rate_low}
xlat_high y_lat_high vdd duty_converter high={lat_high} low={lat_low} r={lat_r} rate={rate_high}
xdiv_low y_div_low vdd duty_converter high={div_high} low={div_low} r={div_r} rate={rate_low}
xdiv_high y_div_high vdd duty_converter high={div_high} low={div_low} r={div_r} rate={rate_high}

.control
* X IN BOTH STATIC STATES, AT THE lat LEVELS
* Each analysis opens a new plot, so later ones name these vectors by their plot (op1).
op
let supply_v = v(vdd)
let rate_low_ghz = v(rate_low)
let rate_high_ghz = v(rate_high)
let a_high = v(a)
let a_low = v(a_n)
let x_high_v = v(xdut.x)
print supply_v rate_low_ghz rate_high_ghz x_high_v
alter va dc = $&a_low
alter va_n dc = $&a_high
op
let x_low_v = v(xdut.x)
print x_low_v

* TRIP POINT OF THE FIRST INVERTER
* X is its input and XB its output, so Vin = Vout where the two cross as A sweeps through A_N at mid-level.
let sweep_from = op1.a_low
let sweep_to = op1.a_high
let a_mid = (op1.a_high + op1.a_low) / 2
alter va_n dc = $&a_mid
dc va $&sweep_from $&sweep_to 0.1m
let inverter = v(xdut.x) - v(xdut.xb)
meas dc trip_v find v(xdut.x) when inverter=0

* DUTY
* 6 cycles to settle and 4 to measure at the lower rate, after the sources' 100 ps start, with one and a half
* cycles to spare for the converter's delay; benches/duty.py reads the waveforms and finds the crossings at vdd/2.
let stop = 0.1e-9 + 11.5e-9 / op1.rate_low_ghz
tran 0.5p $&stop 0 1p
set wr_singlescale
set wr_vecnames
wrdata duty_y.txt v(y_lat_low) v(y_lat_high) v(y_div_low) v(y_div_high)

* ngspice's own crossings of one settled cycle, which the post compares with its figure
let half = op1.supply_v / 2
meas tran edge_rise when v(y_lat_low)=$&half rise=8
meas tran edge_fall when v(y_lat_low)=$&half fall=8
meas tran edge_next when v(y_lat_low)=$&half rise=9
.endc
.end
