* case 2: PMOS load under a common-mode device, slow corner
.param vdd=1.08 vbp=0.2 wl=10u ib=300u rcm={0.25/ib}
.lib cornerMOSlv.lib mos_ss
.temp 125

vdd vdd 0 {vdd}
vbp bp 0 {vbp}

* PMOS LOAD, NWELL AT VDD
rcm vdd cm {rcm}
vout out 0 {vdd-0.25-0.4}
xload out bp cm vdd sg13_lv_pmos w={wl} l=0.13u ng=8

* RESISTOR LOAD
rcmr vdd cmr {rcm}
rload cmr outr {0.4/ib}
voutr outr 0 {vdd-0.25-0.4}

.control
* CASE 1 LOAD UNDER THE COMMON-MODE DEVICE
* Width from case1_load_triode_slow.sp, sized with its source at VDD and VBP = 0.2 V.
alterparam wl = 6.07612u
reset
op
let vs = v(vdd)
set vsup = "$&vs"
dc vout 0 $vsup 1m
let il = i(vout)
let drop = v(cm) - v(out)
meas dc imax_vdd_sized find il at=0

* LOAD RESIZED UNDER THE COMMON-MODE DEVICE
foreach cv 20 0
  let vb = $cv/100
  alterparam vbp = $&vb
  set lo = 1e-6
  set hi = 400e-6
  repeat 32
    let mid = sqrt($lo*$hi)
    set mid = "$&mid"
    alterparam wl = $mid
    reset
    op
    if i(vout) > 300e-6
      set hi = $mid
    else
      set lo = $mid
    end
  end
  echo wl_cm_vbp$cv = $mid
  dc vout 0 $vsup 1m
  let il = i(vout)
  let drop = v(cm) - v(out)
  meas dc vcm_vbp$cv find v(cm) when il=300e-6
  meas dc drop300_vbp$cv find drop when il=300e-6
  meas dc drop270_vbp$cv find drop when il=270e-6
  meas dc imax_vbp$cv find il at=0
  meas dc ifloor_vbp$cv find il when drop=0.3
  let tailerr = 100*(1 - ifloor_vbp$cv/300e-6)
  echo tailerr_floor_pct_vbp$cv = $&tailerr
end

* RESISTOR LOAD
dc voutr 0 $vsup 1m
let ir = i(voutr)
let dropr = v(cmr) - v(outr)
meas dc drop300_res find dropr when ir=300e-6
meas dc drop270_res find dropr when ir=270e-6
.endc
.end
