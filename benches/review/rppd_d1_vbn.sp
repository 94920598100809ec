* d1: VBN disturbance, aggressor ubx_buf toggling at 10 GHz beside a static victim, one 50 uA diode and a
* MOS decoupling capacitor on VBN (wd x ld, 2 um fingers), typ corner (edit the header for slow)
.param vdd=1.2 wd=20u ld=1u ngd=10 rfm=0 nagg=1
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
* ubx_buf as planned: rppd loads over the NWell band (bulk VDD)
.subckt ubx_buf_r A A_N Y Y_N VBN VDD VSS rl=2.37u
XM1 Y_N A CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM2 Y A_N CS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM3 CS VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12
XR1 VDD Y_N VDD rppd w=0.5u l={rl}
XR2 VDD Y VDD rppd w=0.5u l={rl}
.ends ubx_buf_r
vdd vdd 0 {vdd}
iref vdd vbn 50u
xdiode vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdec 0 vbn 0 0 sg13_lv_nmos w={wd} l={ld} ng={ngd} rfmode={rfm}
* aggressor inputs: 10 GHz square, 10 ps edges, CML levels
va a 0 pulse({vdd-0.4} {vdd} 0 10p 10p 40p 100p)
van a_n 0 pulse({vdd} {vdd-0.4} 0 10p 10p 40p 100p)
xagg a a_n ya ya_n vbn vdd 0 ubx_buf_r rl=2.4125u m={nagg}
cya ya 0 5f m={nagg}
cyan ya_n 0 5f m={nagg}
* victim, static with A high
vb b 0 {vdd}
vbb b_n 0 {vdd-0.4}
xvic b b_n yv yv_n vbn vdd 0 ubx_buf_r rl=2.4125u
.control
op
let vbn_dc_op = v(vbn)
let low_dc_op = v(yv_n)
set vbn_dc = "$&vbn_dc_op"
set low_dc = "$&low_dc_op"

let tail = @n.xvic.xm3.nsg13_lv_nmos[ids]
let gm_over_id = @n.xvic.xm3.nsg13_lv_nmos[gm]/tail
let mv_vbn_for_1pct = 10/gm_over_id
print vbn_dc_op low_dc_op gm_over_id mv_vbn_for_1pct
tran 0.5p 10n 4n
meas tran vbn_max max v(vbn) from=7n to=10n
meas tran vbn_min min v(vbn) from=7n to=10n
meas tran vbn_avg avg v(vbn) from=7n to=10n
meas tran low_max max v(yv_n) from=7n to=10n
meas tran low_min min v(yv_n) from=7n to=10n
meas tran low_avg avg v(yv_n) from=7n to=10n
meas tran cs_max max v(xagg.cs) from=7n to=10n
meas tran cs_min min v(xagg.cs) from=7n to=10n
let vbn_pp_mv = (vbn_max - vbn_min)*1000
let vbn_shift_mv = (vbn_avg - $vbn_dc)*1000
let low_pp_mv = (low_max - low_min)*1000
let low_shift_mv = (low_avg - $low_dc)*1000
let cs_pp_mv = (cs_max - cs_min)*1000
print vbn_pp_mv vbn_shift_mv low_pp_mv low_shift_mv cs_pp_mv
.endc
.end
