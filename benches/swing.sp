* swing: single-ended swing of ubx_lat_st over every latch state, clocked through the level-shifting driver
.param vdd=1.2
.include $ROOT/benches/clock_driver.sp

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vdd 0 ubx_bias

* STATES, 2 ns EACH
* t1 transparent with D=1, h1e hold with D equal, h1o hold with D opposite, then t0, h0e and h0o with 0 stored.
* The clock source swings at the data's levels and the driver shifts it down to the latch's clock levels.
vcin cin 0 pwl(0 {vdd} 2n {vdd} 2.02n {vdd-0.4} 6n {vdd-0.4} 6.02n {vdd} 8n {vdd} 8.02n {vdd-0.4})
vcin_n cin_n 0 pwl(0 {vdd-0.4} 2n {vdd-0.4} 2.02n {vdd} 6n {vdd} 6.02n {vdd-0.4} 8n {vdd-0.4} 8.02n {vdd})
xdriver cin cin_n ck ck_n vbn vdd 0 clock_driver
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

* LEVELS, LAST 0.5 ns OF EACH STATE
meas tran q_t1 avg v(q) from=1.5n to=2n
meas tran q_h1e avg v(q) from=3.5n to=4n
meas tran q_h1o avg v(q) from=5.5n to=6n
meas tran q_t0 avg v(q) from=7.5n to=8n
meas tran q_h0e avg v(q) from=9.5n to=10n
meas tran q_h0o avg v(q) from=11.5n to=12n
meas tran q_n_t1 avg v(q_n) from=1.5n to=2n
meas tran q_n_h1e avg v(q_n) from=3.5n to=4n
meas tran q_n_h1o avg v(q_n) from=5.5n to=6n
meas tran q_n_t0 avg v(q_n) from=7.5n to=8n
meas tran q_n_h0e avg v(q_n) from=9.5n to=10n
meas tran q_n_h0o avg v(q_n) from=11.5n to=12n
meas tran ck_t1 avg v(ck) from=1.5n to=2n
meas tran ck_h1e avg v(ck) from=3.5n to=4n
meas tran ck_n_t1 avg v(ck_n) from=1.5n to=2n
meas tran ck_n_h1e avg v(ck_n) from=3.5n to=4n

* SIGNS OVER THE SAME WINDOWS
* min where the state wants a positive difference, max where it wants a negative one
let clock = v(ck) - v(ck_n)
let data = v(d) - v(d_n)
let stored = v(q) - v(q_n)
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
* state that the row is about. Any state off its clock, data or stored value sets worst_mv to 0, so the row fails.
let hold_opposite_ok = 1
if data_h1o >= 0 | stored_h1o <= 0 | data_h0o <= 0 | stored_h0o >= 0
  let hold_opposite_ok = 0
  echo state check: D is not opposite the stored value in h1o or h0o
end
let states_ok = hold_opposite_ok
if clock_t1 <= 0 | clock_h1e >= 0 | clock_h1o >= 0 | clock_t0 <= 0 | clock_h0e >= 0 | clock_h0o >= 0
  let states_ok = 0
  echo state check: the clock is not high in t1 and t0 and low in every hold state
end
if data_t1 <= 0 | data_h1e <= 0 | data_t0 >= 0 | data_h0e >= 0
  let states_ok = 0
  echo state check: D is not 1 in t1 and h1e and 0 in t0 and h0e
end
if stored_t1 <= 0 | stored_h1e <= 0 | stored_t0 >= 0 | stored_h0e >= 0
  let states_ok = 0
  echo state check: Q does not follow D in t1 and t0 or does not keep it in h1e and h0e
end

* SWING IN EACH STATE
* high level of one stored value minus the low level of the other, as in the bias bench
let swing_q_transparent_mv = 1000 * (q_t1 - q_t0)
let swing_q_hold_equal_mv = 1000 * (q_h1e - q_h0e)
let swing_q_hold_opposite_mv = 1000 * (q_h1o - q_h0o)
let swing_q_n_transparent_mv = 1000 * (q_n_t0 - q_n_t1)
let swing_q_n_hold_equal_mv = 1000 * (q_n_h0e - q_n_h1e)
let swing_q_n_hold_opposite_mv = 1000 * (q_n_h0o - q_n_h1o)

* WORST OVER ALL STATES
* Each output's lowest 1 against its highest 0 from any state, which is what the declared levels must cover.
* States are numbered 1 t1, 2 h1e, 3 h1o, 4 t0, 5 h0e, 6 h0o.
let one_q = q_t1
let one_q_state = 1
set one_q_name = t1
if q_h1e < one_q
  let one_q = q_h1e
  let one_q_state = 2
  set one_q_name = h1e
end
if q_h1o < one_q
  let one_q = q_h1o
  let one_q_state = 3
  set one_q_name = h1o
end
let zero_q = q_t0
let zero_q_state = 4
set zero_q_name = t0
if q_h0e > zero_q
  let zero_q = q_h0e
  let zero_q_state = 5
  set zero_q_name = h0e
end
if q_h0o > zero_q
  let zero_q = q_h0o
  let zero_q_state = 6
  set zero_q_name = h0o
end
let one_q_n = q_n_t0
let one_q_n_state = 4
set one_q_n_name = t0
if q_n_h0e < one_q_n
  let one_q_n = q_n_h0e
  let one_q_n_state = 5
  set one_q_n_name = h0e
end
if q_n_h0o < one_q_n
  let one_q_n = q_n_h0o
  let one_q_n_state = 6
  set one_q_n_name = h0o
end
let zero_q_n = q_n_t1
let zero_q_n_state = 1
set zero_q_n_name = t1
if q_n_h1e > zero_q_n
  let zero_q_n = q_n_h1e
  let zero_q_n_state = 2
  set zero_q_n_name = h1e
end
if q_n_h1o > zero_q_n
  let zero_q_n = q_n_h1o
  let zero_q_n_state = 3
  set zero_q_n_name = h1o
end
let worst_q_mv = 1000 * (one_q - zero_q)
let worst_q_n_mv = 1000 * (one_q_n - zero_q_n)

* worst_output is 1 for Q and 2 for Q_N
let least_mv = worst_q_mv
let worst_output = 1
let worst_one_state = one_q_state
let worst_zero_state = zero_q_state
set worst_name = Q
set worst_one_name = $one_q_name
set worst_zero_name = $zero_q_name
if worst_q_n_mv < least_mv
  let least_mv = worst_q_n_mv
  let worst_output = 2
  let worst_one_state = one_q_n_state
  let worst_zero_state = zero_q_n_state
  set worst_name = Q_N
  set worst_one_name = $one_q_n_name
  set worst_zero_name = $zero_q_n_name
end
let worst_mv = least_mv * states_ok
echo worst swing on $worst_name with its 1 in $worst_one_name and its 0 in $worst_zero_name

* CLOCK LEVELS BELOW VDD, FOR THE DECLARED levels OF CK AND CK_N
let ck_high_drop_mv = 1000 * (v(vdd)[0] - ck_t1)
let ck_low_drop_mv = 1000 * (v(vdd)[0] - ck_h1e)
let ck_n_high_drop_mv = 1000 * (v(vdd)[0] - ck_n_h1e)
let ck_n_low_drop_mv = 1000 * (v(vdd)[0] - ck_n_t1)

print swing_q_transparent_mv swing_q_hold_equal_mv swing_q_hold_opposite_mv
print swing_q_n_transparent_mv swing_q_n_hold_equal_mv swing_q_n_hold_opposite_mv
print worst_q_mv worst_q_n_mv least_mv worst_output worst_one_state worst_zero_state
print hold_opposite_ok states_ok worst_mv
print ck_high_drop_mv ck_low_drop_mv ck_n_high_drop_mv ck_n_low_drop_mv
.endc
.end
