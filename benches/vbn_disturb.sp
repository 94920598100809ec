* vbn_disturb: VBN and a static victim while a neighbouring ubx_buf toggles at 10 GHz
.param vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vdd 0 ubx_bias

* AGGRESSOR
* a 10 GHz CML square clock with 10 ps edges, so its tail node moves at 20 GHz
va a 0 pulse({vdd - 0.4} {vdd} 0 10p 10p 40p 100p)
van a_n 0 pulse({vdd} {vdd - 0.4} 0 10p 10p 40p 100p)
xaggressor a a_n ya ya_n vbn vdd 0 ubx_buf
cya ya 0 5f
cya_n ya_n 0 5f

* VICTIM
* held with A high, so Y_N is its low output
vb b 0 {vdd}
vb_n b_n 0 {vdd - 0.4}
xvictim b b_n yv yv_n vbn vdd 0 ubx_buf

.control
* static reference, aggressor held with A low
op
let vbn_static = v(vbn)
let low_static = v(yv_n)

tran 0.5p 10n 4n

* ngspice reads a window past the end of the run as 0, so a short run has to stop the bench.
let run_end = time[length(time) - 1]
if run_end < 10n
  echo Error: the run ends at $&run_end s and the measure windows at 10 ns
end

meas tran vbn_pp pp v(vbn) from=7n to=10n
meas tran vbn_avg avg v(vbn) from=7n to=10n
meas tran low_pp pp v(yv_n) from=7n to=10n
meas tran low_avg avg v(yv_n) from=7n to=10n
let vbn_v = op1.vbn_static
let vbn_pp_mv = 1000 * vbn_pp
let vbn_shift_mv = 1000 * (vbn_avg - op1.vbn_static)
let low_pp_mv = 1000 * low_pp
let low_shift_mv = 1000 * (low_avg - op1.low_static)

* The row limits the victim's ripple plus the mean VBN shift, whichever its sign.
let disturb_mv = low_pp_mv + abs(vbn_shift_mv)
print vbn_v vbn_pp_mv vbn_shift_mv low_pp_mv low_shift_mv disturb_mv
.endc
.end
