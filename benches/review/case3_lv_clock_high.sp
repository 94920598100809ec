* case 3: low-voltage latch in hold with D opposite, clock high below VDD, slow corner
.param vdd=1.08 ib=300u rib=0.34 vlo=0.34 wp=4u wh=16u n=8 ckoff=0
.lib cornerMOSlv.lib mos_ss
.temp 125

vdd vdd 0 {vdd}
its cs_s 0 {ib/2}
ith cs_h 0 {ib/2}
rq vdd q {rib/(ib/2)}
rqn vdd qn {rib/(ib/2)}
cq q 0 5f
cqn qn 0 5f

* STIMULUS
* Transparent until 1 ns, then hold, with D opposite the stored value from 2 ns.
* The clock high sits ckoff below VDD while D high stays at VDD.
vck ck 0 pwl(0 {vdd-ckoff} 1n {vdd-ckoff} 1.02n {vdd-vlo})
vckn ckn 0 pwl(0 {vdd-vlo} 1n {vdd-vlo} 1.02n {vdd-ckoff})
vd d 0 pwl(0 {vdd} 2n {vdd} 2.02n {vdd-vlo})
vdn dn 0 pwl(0 {vdd-vlo} 2n {vdd-vlo} 2.02n {vdd})

* SAMPLING PAIR AND SHUNT
xs1 qn d cs_s 0 sg13_lv_nmos w={wp} l=0.13u ng=4
xs2 q dn cs_s 0 sg13_lv_nmos w={wp} l=0.13u ng=4
xsh1 vdd ckn cs_s 0 sg13_lv_nmos w={n*wp} l=0.13u ng={4*n}

* HOLD PAIR AND SHUNT
xh1 qn q cs_h 0 sg13_lv_nmos w={wh} l=0.13u ng=8
xh2 q qn cs_h 0 sg13_lv_nmos w={wh} l=0.13u ng=8
xsh2 vdd ck cs_h 0 sg13_lv_nmos w={n*wh} l=0.13u ng={8*n}

.control
foreach nn 8 16
  foreach mv 0 38 60
    let off = $mv/1000
    alterparam n = $nn
    alterparam ckoff = $&off
    reset
    tran 2p 5n
    let vq = v(q)
    let vqn = v(qn)
    meas tran qhigh_n{$nn}_ck{$mv} find vq at=4.9n
    meas tran qlow_n{$nn}_ck{$mv} find vqn at=4.9n
    let swing = 1000*(qhigh_n{$nn}_ck{$mv} - qlow_n{$nn}_ck{$mv})
    let highdrop = 1000*(v(vdd)[0] - qhigh_n{$nn}_ck{$mv})
    echo swing_mv_n{$nn}_ck{$mv} = $&swing
    echo high_below_vdd_mv_n{$nn}_ck{$mv} = $&highdrop
    let lowdrop = 1000*(v(vdd)[0] - qlow_n{$nn}_ck{$mv})
    echo low_below_vdd_mv_n{$nn}_ck{$mv} = $&lowdrop
  end
end

* NARROW HOLD PAIR
* With the 4 um hold pair of the review deck the stored value is lost, so the swing comes out negative.
alterparam n = 8
alterparam ckoff = 0
alterparam wh = 4u
reset
tran 2p 5n
let vq = v(q)
let vqn = v(qn)
meas tran qhigh_wh4u find vq at=4.9n
meas tran qlow_wh4u find vqn at=4.9n
let swing = 1000*(qhigh_wh4u - qlow_wh4u)
echo swing_mv_n8_ck0_wh4u = $&swing
.endc
.end
