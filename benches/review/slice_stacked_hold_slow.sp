* stacked latch with rppd loads, hold with D opposite at the slow corner: 0.9 um fingers against 2 um fingers
.param vdd=1.08 vsw=0.4 wp=8.1u wc=9u np=9 nc=10 wt=23.4u nt=26
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.include fixture.inc

vdd vdd 0 {vdd}
vbn vbn 0 {vbn_fixture(vdd)}
xt tail vbn 0 0 sg13_lv_nmos w={wt} l=0.5u ng={nt}
xl1 qn vdd vdd rppd w=0.5u l=2.41u
xl2 q vdd vdd rppd w=0.5u l=2.41u
cq q 0 5f
cqn qn 0 5f

* CK high until 1 ns, then hold; D goes opposite at 2 ns
vck ck 0 pwl(0 {vdd} 1n {vdd} 1.02n {vdd-vsw})
vckn ckn 0 pwl(0 {vdd-vsw} 1n {vdd-vsw} 1.02n {vdd})
vd d 0 pwl(0 {vdd} 2n {vdd} 2.02n {vdd-vsw})
vdn dn 0 pwl(0 {vdd-vsw} 2n {vdd-vsw} 2.02n {vdd})
xc1 cs_s ck tail 0 sg13_lv_nmos w={wc} l=0.13u ng={nc}
xc2 cs_h ckn tail 0 sg13_lv_nmos w={wc} l=0.13u ng={nc}
xs1 qn d cs_s 0 sg13_lv_nmos w={wp} l=0.13u ng={np}
xs2 q dn cs_s 0 sg13_lv_nmos w={wp} l=0.13u ng={np}
xh1 qn q cs_h 0 sg13_lv_nmos w={wp} l=0.13u ng={np}
xh2 q qn cs_h 0 sg13_lv_nmos w={wp} l=0.13u ng={np}

.control
  tran 5p 4n
  meas tran q_narrow find v(q) at=3.9n
  meas tran qn_narrow find v(qn) at=3.9n
  let swing_mv_narrow = 1000*(q_narrow - qn_narrow)
  print swing_mv_narrow
  alterparam nt = 12
  alterparam wt = 24u
  reset
  tran 5p 4n
  meas tran q_tail2u find v(q) at=3.9n
  meas tran qn_tail2u find v(qn) at=3.9n
  let swing_mv_tail2u = 1000*(q_tail2u - qn_tail2u)
  print swing_mv_tail2u
  alterparam np = 4
  alterparam nc = 4
  alterparam wp = 8u
  alterparam wc = 8u
  reset
  tran 5p 4n
  meas tran q_all2u find v(q) at=3.9n
  meas tran qn_all2u find v(qn) at=3.9n
  let swing_mv_all2u = 1000*(q_all2u - qn_all2u)
  print swing_mv_all2u
.endc
.end
