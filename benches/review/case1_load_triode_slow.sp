* case 1: PMOS triode load at the slow corner, cell tail against replica tail
.param vdd=1.08 vbp=0.2 wl=10u
.lib cornerMOSlv.lib mos_ss
.temp 125

vdd vdd 0 {vdd}
vbp bp 0 {vbp}
vout out 0 {vdd-0.4}
* LOAD
xload out bp vdd vdd sg13_lv_pmos w={wl} l=0.13u ng=8

.control
* REPLICA SIZING
* For each VBP the load width is bisected until a 300 uA replica drops exactly 400 mV.
foreach cv 20 10 0
  let vb = $cv/100
  alterparam vbp = $&vb
  set lo = 1e-6
  set hi = 200e-6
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
  echo vbp_$cv = $&vb
  echo wl_vbp$cv = $mid

  * CELL TAIL OFF THE REPLICA
  let vsup = v(vdd)
  dc vout 0 $&vsup 1m
  let il = i(vout)
  let drop = v(vdd) - v(out)
  meas dc drop300_vbp$cv find drop when il=300e-6
  meas dc drop270_vbp$cv find drop when il=270e-6
  meas dc drop330_vbp$cv find drop when il=330e-6
  meas dc ifloor_vbp$cv find il when drop=0.3
  let tailerr = 100*(1 - ifloor_vbp$cv/300e-6)
  echo tailerr_floor_pct_vbp$cv = $&tailerr
end
.endc
.end
