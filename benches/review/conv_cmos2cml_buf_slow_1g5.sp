* ubx_cmos2cml bench driving a ubx_buf, slow, 1.5 GHz
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.param vdd=1.08
.include sg13g2_stdcell.spice
.include fixture.inc
* cell schematics, from the run folder build/runs/NAME that make review uses
.include ../../../cells/ubx_cmos2cml.spice
.include ../../../cells/ubx_buf.spice

vdut vdut 0 {vdd}
vbf vbf 0 {vdd}
vld vld 0 {vdd}
vbn vbn 0 {vbn_fixture(vdd)}
vin a 0 pulse(0 {vdd} 1.6667e-10 4.000e-11 4.000e-11 2.9333e-10 6.6667e-10)
xdut a y y_n vbn vdut 0 ubx_cmos2cml
* the ubx_buf that it drives, loaded by 1 more ubx_buf
xbuf y y_n y2 y2_n vbn vbf 0 ubx_buf
xl0 y2 y2_n o0 o0_n vbn vld 0 ubx_buf
.control
op
let th = v(y_n)
let tl = v(y)
let ti = -1e6*i(vdut)
set yhi = $&th
set ylo = $&tl
set idc = $&ti
tran 0.5p 8.0000e-09 0 1p
let y_high_dc = $yhi
let y_low_dc = $ylo
let idd_dc_ua = $idc
let dy = v(y) - v(y_n)
let dy2 = v(y2) - v(y2_n)
let vh = 1.08/2
meas tran ar when v(a)=$&vh rise=1 td=4.0000e-09
meas tran af when v(a)=$&vh fall=1 td=$&ar
meas tran yr when dy=0 rise=1 td=$&ar
meas tran yf when dy=0 fall=1 td=$&af
meas tran y2r when dy2=0 rise=1 td=$&ar
meas tran y2f when dy2=0 fall=1 td=$&af
let delay_rise = yr - ar
let delay_fall = yf - af
let buf_delay_rise = y2r - yr
let buf_delay_fall = y2f - yf
meas tran ymax max v(y) from=4.0000e-09 to=6.6667e-09
meas tran ymin min v(y) from=4.0000e-09 to=6.6667e-09
meas tran ynmax max v(y_n) from=4.0000e-09 to=6.6667e-09
meas tran ynmin min v(y_n) from=4.0000e-09 to=6.6667e-09
meas tran b_max max v(y2) from=4.0000e-09 to=6.6667e-09
meas tran b_min min v(y2) from=4.0000e-09 to=6.6667e-09
meas tran bn_max max v(y2_n) from=4.0000e-09 to=6.6667e-09
meas tran bn_min min v(y2_n) from=4.0000e-09 to=6.6667e-09
meas tran idut avg i(vdut) from=4.0000e-09 to=6.6667e-09
let idd_ua = -1e6*idut
let swing_y = 1000*(ymax - ymin)
let swing_yn = 1000*(ynmax - ynmin)
let swing_buf = 1000*(b_max - b_min)
let swing_buf_n = 1000*(bn_max - bn_min)
let swing_dc = 1000*(y_high_dc - y_low_dc)
let low_off = 1000*(1.08 - y_low_dc)
let high_off = 1000*(1.08 - y_high_dc)
print y_high_dc y_low_dc high_off low_off swing_dc idd_dc_ua swing_y swing_yn swing_buf swing_buf_n idd_ua delay_rise delay_fall buf_delay_rise buf_delay_fall ymax ymin ynmax ynmin b_max b_min
.endc
.end
