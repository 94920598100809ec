* b1: ubx_buf with rppd loads fed from the 50 uA diode, slow corner
.param vdd=1.08 rl=2.4125u
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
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
va a 0 {vdd}
van a_n 0 {vdd-0.4}
xdut a a_n y y_n vbn vdd 0 ubx_buf_r rl={rl}
* ideal copy: same device at the diode's Vds
xcopy cpd vbn 0 0 sg13_lv_nmos w=24u l=0.5u ng=12
vcopy cpd 0 0
.control
op
let tail_ua = @n.xdut.xm3.nsg13_lv_nmos[ids]*1e6
let vcs = v(xdut.cs)
let vbn_v = v(vbn)
let vdss_tail = @n.xdut.xm3.nsg13_lv_nmos[vdss]
let vov_tail = @n.xdut.xm3.nsg13_lv_nmos[vgs] - @n.xdut.xm3.nsg13_lv_nmos[vth]
let headroom_mv = (vcs - vdss_tail)*1000
let swing_mv = (v(y) - v(y_n))*1000
let low_v = v(y_n)
let vds_on = v(y_n) - vcs
let vdss_on = @n.xdut.xm1.nsg13_lv_nmos[vdss]
print tail_ua vbn_v vcs vdss_tail vov_tail headroom_mv swing_mv low_v vds_on vdss_on
* copy at the diode's own Vds = Vgs
alter vcopy dc = vbn_v
op
let copy_same_vds_ua = @n.xcopy.nsg13_lv_nmos[ids]*1e6
print copy_same_vds_ua
* inputs at the crossing, the least common-source voltage
alter vcopy dc = 0
alter va dc = {vdd-0.2}
alter van dc = {vdd-0.2}
op
let vcs_cross = v(xdut.cs)
let tail_cross_ua = @n.xdut.xm3.nsg13_lv_nmos[ids]*1e6
let headroom_cross_mv = (v(xdut.cs) - @n.xdut.xm3.nsg13_lv_nmos[vdss])*1000
print vcs_cross tail_cross_ua headroom_cross_mv
.endc
.end
