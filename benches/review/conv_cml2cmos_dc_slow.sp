* ubx_cml2cmos DC transfer and trip point, slow
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.param vdd=1.08
.include sg13g2_stdcell.spice
.include fixture.inc
* cell schematics, from the run folder build/runs/NAME that make review uses
.include ../../../cells/ubx_cml2cmos.spice

vdut vdut 0 {vdd}
vbn vbn 0 {vbn_fixture(vdd)}
va a 0 {vdd-0.04}
van a_n 0 {vdd-0.4}
xdut a a_n y vbn vdut 0 ubx_cml2cmos
* copy of the first inverter, input swept, for its trip point (vin = vout)
* on its own supply, since it is left at 0.6 V and its crowbar current would add to the converter's
vinv vinv 0 {vdd}
vt tin 0 0.6
XT1N tout tin 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XT1P tout tin vinv vinv sg13_lv_pmos w=1.6u l=0.13u ng=1
.control
dc vt 0 1.08 0.001
let dtr = v(tout) - v(tin)
meas dc trip find v(tin) when dtr=0
set tripv = $&trip
alter va dc=1.0400
alter van dc=0.6800
op
let tx = v(xdut.x)
let ti = -1e6*i(vdut)
set xh0 = $&tx
set ih0 = $&ti
alter va dc=0.6800
alter van dc=1.0400
op
let x_high_0 = $xh0
let i_high_0 = $ih0
let x_low_0 = v(xdut.x)
let i_low_0 = -1e6*i(vdut)
let margin_high_0 = 1000*(x_high_0 - $tripv)
let margin_low_0 = 1000*($tripv - x_low_0)
print x_high_0 x_low_0 margin_high_0 margin_low_0 i_high_0 i_low_0
alter va dc=1.0450
alter van dc=0.7150
op
let tx = v(xdut.x)
let ti = -1e6*i(vdut)
set xh1 = $&tx
set ih1 = $&ti
alter va dc=0.7150
alter van dc=1.0450
op
let x_high_1 = $xh1
let i_high_1 = $ih1
let x_low_1 = v(xdut.x)
let i_low_1 = -1e6*i(vdut)
let margin_high_1 = 1000*(x_high_1 - $tripv)
let margin_low_1 = 1000*($tripv - x_low_1)
print x_high_1 x_low_1 margin_high_1 margin_low_1 i_high_1 i_low_1
alter va dc=1.0300
alter van dc=0.3300
op
let tx = v(xdut.x)
let ti = -1e6*i(vdut)
set xh2 = $&tx
set ih2 = $&ti
alter va dc=0.3300
alter van dc=1.0300
op
let x_high_2 = $xh2
let i_high_2 = $ih2
let x_low_2 = v(xdut.x)
let i_low_2 = -1e6*i(vdut)
let margin_high_2 = 1000*(x_high_2 - $tripv)
let margin_low_2 = 1000*($tripv - x_low_2)
print x_high_2 x_low_2 margin_high_2 margin_low_2 i_high_2 i_low_2
.endc
.end
