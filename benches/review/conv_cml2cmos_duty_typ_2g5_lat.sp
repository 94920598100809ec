* ubx_cml2cmos duty bench, typ, 2.5 GHz, source 0.04 V and 0.4 V below vdd behind 1300 ohm
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.param vdd=1.2
.include sg13g2_stdcell.spice
.include fixture.inc
* cell schematics, from the run folder build/runs/NAME that make review uses
.include ../../../cells/ubx_cml2cmos.spice

vdut vdut 0 {vdd}
vld vld 0 {vdd}
vbn vbn 0 {vbn_fixture(vdd)}
* CML source: Thevenin of a CML output, 1300 ohm and 10 fF of its own node capacitance
va a0 0 pulse({vdd-0.4} {vdd-0.04} 1.0000e-10 3.000e-11 3.000e-11 1.7000e-10 4.0000e-10)
van a0n 0 pulse({vdd-0.04} {vdd-0.4} 1.0000e-10 3.000e-11 3.000e-11 1.7000e-10 4.0000e-10)
ra a0 a 1300
ran a0n a_n 1300
ca a vdut 1e-14
can a_n vdut 1e-14
xdut a a_n y vbn vdut 0 ubx_cml2cmos
* four kit sg13g2_inv_1 inputs and 2 fF of wiring on Y
xl1 o1 y vld 0 sg13g2_inv_1
xl2 o2 y vld 0 sg13g2_inv_1
xl3 o3 y vld 0 sg13g2_inv_1
xl4 o4 y vld 0 sg13g2_inv_1
cw y 0 2f
.control
tran 0.5p 6.0000e-09 0 1p
let din = v(a) - v(a_n)
let vh = 1.2/2
meas tran cr when din=0 rise=1 td=3.2000e-09
meas tran cf when din=0 fall=1 td=$&cr
meas tran yr when v(y)=$&vh rise=1 td=$&cr
meas tran yf when v(y)=$&vh fall=1 td=$&cf
meas tran yr2 when v(y)=$&vh rise=2 td=$&cr
meas tran cr3 when din=0 rise=4 td=3.2000e-09
meas tran yr3 when v(y)=$&vh rise=1 td=$&cr3
meas tran yf3 when v(y)=$&vh fall=1 td=$&yr3
meas tran yr4 when v(y)=$&vh rise=2 td=$&cr3
let delay_rise = yr - cr
let delay_fall = yf - cf
let skew = delay_rise - delay_fall
let duty = 100*(yf - yr)/(yr2 - yr)
let duty_late = 100*(yf3 - yr3)/(yr4 - yr3)
meas tran idut avg i(vdut) from=3.2000e-09 to=5.6000e-09
let idd_ua = -1e6*idut
meas tran xmax max v(xdut.x) from=3.2000e-09 to=5.6000e-09
meas tran xmin min v(xdut.x) from=3.2000e-09 to=5.6000e-09
meas tran ymax max v(y) from=3.2000e-09 to=5.6000e-09
meas tran ymin min v(y) from=3.2000e-09 to=5.6000e-09
print duty duty_late delay_rise delay_fall skew idd_ua xmax xmin ymax ymin
.endc
.end
