* case 5: drive variants on a shared VBP, tail scaled with and without the load, slow corner
.param vdd=1.08 vbp=0.2 wl=10u kw=1
.lib cornerMOSlv.lib mos_ss
.temp 125

vdd vdd 0 {vdd}
vbp bp 0 {vbp}

* UNIT LOAD
vout out 0 {vdd-0.4}
xload out bp vdd vdd sg13_lv_pmos w={wl} l=0.13u ng=8

* LOAD SCALED WITH THE TAIL
voutx outx 0 {vdd-0.4}
xloadx outx bp vdd vdd sg13_lv_pmos w={kw*wl} l=0.13u ng={8*kw}

.control
* REPLICA SIZING
foreach cv 20 10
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
  echo wl_vbp{$cv} = $mid
  let vs = v(vdd)
  set vsup = "$&vs"

  * TAIL SCALED, LOAD UNCHANGED
  dc vout 0 $vsup 1m
  let il = i(vout)
  let drop = v(vdd) - v(out)
  meas dc drop300_vbp{$cv} find drop when il=300e-6
  meas dc drop150_vbp{$cv} find drop when il=150e-6
  meas dc imax_vbp{$cv} find il at=0

  * LOAD WIDTH SCALED WITH THE TAIL
  alterparam kw = 2
  reset
  dc voutx 0 $vsup 1m
  let il = i(voutx)
  let drop = v(vdd) - v(outx)
  meas dc drop600_w2x_vbp{$cv} find drop when il=600e-6
  alterparam kw = 0.5
  reset
  dc voutx 0 $vsup 1m
  let il = i(voutx)
  let drop = v(vdd) - v(outx)
  meas dc drop150_whalf_vbp{$cv} find drop when il=150e-6
  alterparam kw = 1
end
.endc
.end
