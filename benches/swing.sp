* swing: single-ended swing of ubx_lat_st and ubx_lat_lv over every latch state
.param vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vdd 0 ubx_bias

* ubx_lat_st, CLOCKED THROUGH ubx_ckdrv
* STATES, 2 ns EACH
* t1 transparent with D=1, h1e hold with D equal, h1o hold with D opposite, then t0, h0e and h0o with 0 stored.
* The clock source swings at the data's levels and ubx_ckdrv shifts it down to the latch's clock levels.
vcin cin 0 pwl(0 {vdd} 2n {vdd} 2.02n {vdd-0.4} 6n {vdd-0.4} 6.02n {vdd} 8n {vdd} 8.02n {vdd-0.4})
vcin_n cin_n 0 pwl(0 {vdd-0.4} 2n {vdd-0.4} 2.02n {vdd} 6n {vdd} 6.02n {vdd-0.4} 8n {vdd-0.4} 8.02n {vdd})
xdriver cin cin_n ck ck_n vbn vdd 0 ubx_ckdrv
vd d 0 pwl(0 {vdd} 4n {vdd} 4.02n {vdd-0.4} 10n {vdd-0.4} 10.02n {vdd})
vd_n d_n 0 pwl(0 {vdd-0.4} 4n {vdd-0.4} 4.02n {vdd} 10n {vdd} 10.02n {vdd-0.4})

* LATCH
xdut d d_n ck ck_n q q_n vbn vdd 0 ubx_lat_st

.control
tran 2p 12n

* ngspice reads a window past the end of the run as 0, so a short run has to stop the bench.
let run_end = time[length(time) - 1]
if run_end < 12n
  echo Error: the run ends at $&run_end s and the measure windows at 12 ns
end

* NODES OF EACH LATCH
* st is ubx_lat_st; lvq3 and lvvdd are ubx_lat_lv with CK high at the lowest library high and at vdd.
let q_st = v(q)
let q_n_st = v(q_n)
let ck_st = v(ck)
let ck_n_st = v(ck_n)
let d_st = v(d)
let d_n_st = v(d_n)

let supply_v = v(vdd)[0]
print supply_v

foreach latch st lvq3 lvvdd
  * LEVELS, LAST 0.5 ns OF EACH STATE
  meas tran q_t1_$latch avg q_$latch from=1.5n to=2n
  meas tran q_h1e_$latch avg q_$latch from=3.5n to=4n
  meas tran q_h1o_$latch avg q_$latch from=5.5n to=6n
  meas tran q_t0_$latch avg q_$latch from=7.5n to=8n
  meas tran q_h0e_$latch avg q_$latch from=9.5n to=10n
  meas tran q_h0o_$latch avg q_$latch from=11.5n to=12n
  meas tran q_n_t1_$latch avg q_n_$latch from=1.5n to=2n
  meas tran q_n_h1e_$latch avg q_n_$latch from=3.5n to=4n
  meas tran q_n_h1o_$latch avg q_n_$latch from=5.5n to=6n
  meas tran q_n_t0_$latch avg q_n_$latch from=7.5n to=8n
  meas tran q_n_h0e_$latch avg q_n_$latch from=9.5n to=10n
  meas tran q_n_h0o_$latch avg q_n_$latch from=11.5n to=12n
  meas tran ck_t1_$latch avg ck_$latch from=1.5n to=2n
  meas tran ck_h1e_$latch avg ck_$latch from=3.5n to=4n
  meas tran ck_n_t1_$latch avg ck_n_$latch from=1.5n to=2n
  meas tran ck_n_h1e_$latch avg ck_n_$latch from=3.5n to=4n

  * SIGNS OVER THE SAME WINDOWS
  * min where the state wants a positive difference, max where it wants a negative one
  let clock = ck_$latch - ck_n_$latch
  let data = d_$latch - d_n_$latch
  let stored = q_$latch - q_n_$latch
  meas tran clock_t1 min clock from=1.5n to=2n
  meas tran clock_h1e max clock from=3.5n to=4n
  meas tran clock_h1o max clock from=5.5n to=6n
  meas tran clock_t0 min clock from=7.5n to=8n
  meas tran clock_h0e max clock from=9.5n to=10n
  meas tran clock_h0o max clock from=11.5n to=12n
  meas tran data_t1 min data from=1.5n to=2n
  meas tran data_h1e min data from=3.5n to=4n
  meas tran data_h1o max data from=5.5n to=6n
  meas tran data_t0 max data from=7.5n to=8n
  meas tran data_h0e max data from=9.5n to=10n
  meas tran data_h0o min data from=11.5n to=12n
  meas tran stored_t1 min stored from=1.5n to=2n
  meas tran stored_h1e min stored from=3.5n to=4n
  meas tran stored_h1o min stored from=5.5n to=6n
  meas tran stored_t0 max stored from=7.5n to=8n
  meas tran stored_h0e max stored from=9.5n to=10n
  meas tran stored_h0o max stored from=11.5n to=12n

  * STATE CHECK
  * In h1o and h0o D must be opposite the stored value for the whole window, or the bench has not driven the
  * state that the row is about. Any state off its clock, data or stored value sets the latch's worst to 0, so the
  * row fails.
  let hold_opposite_ok_{$latch} = 1
  if data_h1o >= 0 | stored_h1o <= 0 | data_h0o <= 0 | stored_h0o >= 0
    let hold_opposite_ok_{$latch} = 0
    echo state check $latch: D is not opposite the stored value in h1o or h0o
  end
  let states_ok_{$latch} = hold_opposite_ok_{$latch}
  if clock_t1 <= 0 | clock_h1e >= 0 | clock_h1o >= 0 | clock_t0 <= 0 | clock_h0e >= 0 | clock_h0o >= 0
    let states_ok_{$latch} = 0
    echo state check $latch: the clock is not high in t1 and t0 and low in every hold state
  end
  if data_t1 <= 0 | data_h1e <= 0 | data_t0 >= 0 | data_h0e >= 0
    let states_ok_{$latch} = 0
    echo state check $latch: D is not 1 in t1 and h1e and 0 in t0 and h0e
  end
  if stored_t1 <= 0 | stored_h1e <= 0 | stored_t0 >= 0 | stored_h0e >= 0
    let states_ok_{$latch} = 0
    echo state check $latch: Q does not follow D in t1 and t0 or does not keep it in h1e and h0e
  end

  * SWING IN EACH STATE
  * high level of one stored value minus the low level of the other, as in the bias bench
  let swing_q_transparent_{$latch}_mv = 1000 * (q_t1_$latch - q_t0_$latch)
  let swing_q_hold_equal_{$latch}_mv = 1000 * (q_h1e_$latch - q_h0e_$latch)
  let swing_q_hold_opposite_{$latch}_mv = 1000 * (q_h1o_$latch - q_h0o_$latch)
  let swing_q_n_transparent_{$latch}_mv = 1000 * (q_n_t0_$latch - q_n_t1_$latch)
  let swing_q_n_hold_equal_{$latch}_mv = 1000 * (q_n_h0e_$latch - q_n_h1e_$latch)
  let swing_q_n_hold_opposite_{$latch}_mv = 1000 * (q_n_h0o_$latch - q_n_h1o_$latch)

  * WORST OVER ALL STATES
  * Each output's lowest 1 against its highest 0 from any state, which is what the declared levels must cover.
  * States are numbered 1 t1, 2 h1e, 3 h1o, 4 t0, 5 h0e, 6 h0o.
  let one_q = q_t1_$latch
  let one_q_state = 1
  set one_q_name = t1
  if q_h1e_$latch < one_q
    let one_q = q_h1e_$latch
    let one_q_state = 2
    set one_q_name = h1e
  end
  if q_h1o_$latch < one_q
    let one_q = q_h1o_$latch
    let one_q_state = 3
    set one_q_name = h1o
  end
  let zero_q = q_t0_$latch
  let zero_q_state = 4
  set zero_q_name = t0
  if q_h0e_$latch > zero_q
    let zero_q = q_h0e_$latch
    let zero_q_state = 5
    set zero_q_name = h0e
  end
  if q_h0o_$latch > zero_q
    let zero_q = q_h0o_$latch
    let zero_q_state = 6
    set zero_q_name = h0o
  end
  let one_q_n = q_n_t0_$latch
  let one_q_n_state = 4
  set one_q_n_name = t0
  if q_n_h0e_$latch < one_q_n
    let one_q_n = q_n_h0e_$latch
    let one_q_n_state = 5
    set one_q_n_name = h0e
  end
  if q_n_h0o_$latch < one_q_n
    let one_q_n = q_n_h0o_$latch
    let one_q_n_state = 6
    set one_q_n_name = h0o
  end
  let zero_q_n = q_n_t1_$latch
  let zero_q_n_state = 1
  set zero_q_n_name = t1
  if q_n_h1e_$latch > zero_q_n
    let zero_q_n = q_n_h1e_$latch
    let zero_q_n_state = 2
    set zero_q_n_name = h1e
  end
  if q_n_h1o_$latch > zero_q_n
    let zero_q_n = q_n_h1o_$latch
    let zero_q_n_state = 3
    set zero_q_n_name = h1o
  end
  let worst_q = 1000 * (one_q - zero_q)
  let worst_q_n = 1000 * (one_q_n - zero_q_n)

  * output is 1 for Q and 2 for Q_N
  let least = worst_q
  let output = 1
  let one_state = one_q_state
  let zero_state = zero_q_state
  set worst_name = Q
  set worst_one_name = $one_q_name
  set worst_zero_name = $zero_q_name
  if worst_q_n < least
    let least = worst_q_n
    let output = 2
    let one_state = one_q_n_state
    let zero_state = zero_q_n_state
    set worst_name = Q_N
    set worst_one_name = $one_q_n_name
    set worst_zero_name = $zero_q_n_name
  end
  let worst_q_{$latch}_mv = worst_q
  let worst_q_n_{$latch}_mv = worst_q_n
  let least_{$latch}_mv = least
  let worst_output_{$latch} = output
  let worst_one_state_{$latch} = one_state
  let worst_zero_state_{$latch} = zero_state
  let worst_{$latch}_mv = least_{$latch}_mv * states_ok_{$latch}
  echo worst swing of $latch on $worst_name with its 1 in $worst_one_name and its 0 in $worst_zero_name

  * LEVELS BELOW VDD, FOR THE DECLARED levels
  let high_drop_{$latch}_mv = 1000 * (v(vdd)[0] - min(one_q, one_q_n))
  let low_drop_{$latch}_mv = 1000 * (v(vdd)[0] - max(zero_q, zero_q_n))
  let ck_high_drop_{$latch}_mv = 1000 * (v(vdd)[0] - ck_t1_$latch)
  let ck_low_drop_{$latch}_mv = 1000 * (v(vdd)[0] - ck_h1e_$latch)
  let ck_n_high_drop_{$latch}_mv = 1000 * (v(vdd)[0] - ck_n_h1e_$latch)
  let ck_n_low_drop_{$latch}_mv = 1000 * (v(vdd)[0] - ck_n_t1_$latch)

  print swing_q_transparent_{$latch}_mv swing_q_hold_equal_{$latch}_mv swing_q_hold_opposite_{$latch}_mv
  print swing_q_n_transparent_{$latch}_mv swing_q_n_hold_equal_{$latch}_mv swing_q_n_hold_opposite_{$latch}_mv
  print worst_q_{$latch}_mv worst_q_n_{$latch}_mv least_{$latch}_mv worst_output_{$latch}
  print worst_one_state_{$latch} worst_zero_state_{$latch}
  print hold_opposite_ok_{$latch} states_ok_{$latch} worst_{$latch}_mv high_drop_{$latch}_mv low_drop_{$latch}_mv
  print ck_high_drop_{$latch}_mv ck_low_drop_{$latch}_mv ck_n_high_drop_{$latch}_mv ck_n_low_drop_{$latch}_mv
end

* WORST OVER BOTH LATCHES
* worst_latch is 1 for ubx_lat_st, 2 for ubx_lat_lv with CK high at the lowest library high, 3 with CK high at vdd
let worst_lv_mv = worst_lvq3_mv
if worst_lvvdd_mv < worst_lv_mv
  let worst_lv_mv = worst_lvvdd_mv
end
let worst_mv = worst_st_mv
let worst_latch = 1
let worst_output = worst_output_st
let worst_one_state = worst_one_state_st
let worst_zero_state = worst_zero_state_st
set worst_latch_name = ubx_lat_st
if worst_lvq3_mv < worst_mv
  let worst_mv = worst_lvq3_mv
  let worst_latch = 2
  let worst_output = worst_output_lvq3
  let worst_one_state = worst_one_state_lvq3
  let worst_zero_state = worst_zero_state_lvq3
  set worst_latch_name = "ubx_lat_lv, CK high at the lowest library high"
end
if worst_lvvdd_mv < worst_mv
  let worst_mv = worst_lvvdd_mv
  let worst_latch = 3
  let worst_output = worst_output_lvvdd
  let worst_one_state = worst_one_state_lvvdd
  let worst_zero_state = worst_zero_state_lvvdd
  set worst_latch_name = "ubx_lat_lv, CK high at vdd"
end
echo worst swing of both latches in $worst_latch_name
print worst_st_mv worst_lv_mv worst_mv worst_latch worst_output worst_one_state worst_zero_state
.endc

* ubx_lat_lv, CLOCKED AT THE DATA'S LEVELS
* These lines follow the control section because benches/headroom.py takes the circuit above it for ubx_lat_st alone.
* CK low and D low sit at vdd-0.365, the highest library low, and D high at vdd. The lvq3 pass takes CK high at
* vdd-0.035, the lowest library high, and the lvvdd pass takes it at vdd, where the transparent low is deeper.
* Each pass has its own bias, so neither latch disturbs the other's tails.
iref_lvq3 vdd iref_lvq3 50u
xbias_lvq3 iref_lvq3 vbn_lvq3 vdd 0 ubx_bias
iref_lvvdd vdd iref_lvvdd 50u
xbias_lvvdd iref_lvvdd vbn_lvvdd vdd 0 ubx_bias
vck_lvq3 ck_lvq3 0 pwl(0 {vdd-0.035} 2n {vdd-0.035} 2.02n {vdd-0.365} 6n {vdd-0.365} 6.02n {vdd-0.035} 8n {vdd-0.035} 8.02n {vdd-0.365})
vck_n_lvq3 ck_n_lvq3 0 pwl(0 {vdd-0.365} 2n {vdd-0.365} 2.02n {vdd-0.035} 6n {vdd-0.035} 6.02n {vdd-0.365} 8n {vdd-0.365} 8.02n {vdd-0.035})
vck_lvvdd ck_lvvdd 0 pwl(0 {vdd} 2n {vdd} 2.02n {vdd-0.365} 6n {vdd-0.365} 6.02n {vdd} 8n {vdd} 8.02n {vdd-0.365})
vck_n_lvvdd ck_n_lvvdd 0 pwl(0 {vdd-0.365} 2n {vdd-0.365} 2.02n {vdd} 6n {vdd} 6.02n {vdd-0.365} 8n {vdd-0.365} 8.02n {vdd})
vd_lvq3 d_lvq3 0 pwl(0 {vdd} 4n {vdd} 4.02n {vdd-0.365} 10n {vdd-0.365} 10.02n {vdd})
vd_n_lvq3 d_n_lvq3 0 pwl(0 {vdd-0.365} 4n {vdd-0.365} 4.02n {vdd} 10n {vdd} 10.02n {vdd-0.365})
vd_lvvdd d_lvvdd 0 pwl(0 {vdd} 4n {vdd} 4.02n {vdd-0.365} 10n {vdd-0.365} 10.02n {vdd})
vd_n_lvvdd d_n_lvvdd 0 pwl(0 {vdd-0.365} 4n {vdd-0.365} 4.02n {vdd} 10n {vdd} 10.02n {vdd-0.365})
xlvq3 d_lvq3 d_n_lvq3 ck_lvq3 ck_n_lvq3 q_lvq3 q_n_lvq3 vbn_lvq3 vdd 0 ubx_lat_lv
xlvvdd d_lvvdd d_n_lvvdd ck_lvvdd ck_n_lvvdd q_lvvdd q_n_lvvdd vbn_lvvdd vdd 0 ubx_lat_lv
.end
