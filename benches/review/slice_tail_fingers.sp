* 24 um tail at the fixture VBN, slow corner: 12 fingers of 2 um against 24 fingers of 1 um
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.temp 125
.include fixture.inc

vbn g 0 {vbn_fixture(vdd)}
v2 d2 0 0.3
v1 d1 0 0.3
xt2 d2 g 0 0 sg13_lv_nmos w=24u l=0.5u ng=12
xt1 d1 g 0 0 sg13_lv_nmos w=24u l=0.5u ng=24

.control
  op
  let tail_ua_2u = -i(v2)*1e6
  let tail_ua_1u = -i(v1)*1e6
  let narrow_loss_pct = 100*(tail_ua_2u - tail_ua_1u)/tail_ua_2u
  print tail_ua_2u tail_ua_1u narrow_loss_pct
.endc
.end
