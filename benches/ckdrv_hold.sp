* ckdrv_hold: hold swing of ubx_lat_st with D opposite, clocked from ubx_ckdrv, with IREF 15 % low
.param vdd=1.2

* SUPPLY AND REFERENCE, IREF 15 % UNDER ITS 50 uA
vdd vdd 0 {vdd}
iref vdd iref 42.5u
xbias iref vbn vdd 0 ubx_bias

* CLOCK PATH
* A data-level clock source drives a ubx_buf, and the ubx_buf drives ubx_ckdrv, whose outputs clock the latch.
* States of 2 ns, as in the swing bench: t1 transparent with D=1, h1e hold with D equal, h1o hold with D opposite,
* then t0, h0e and h0o with 0 stored.
vcin cin 0 pwl(0 {vdd} 2n {vdd} 2.02n {vdd-0.4} 6n {vdd-0.4} 6.02n {vdd} 8n {vdd} 8.02n {vdd-0.4})
vcin_n cin_n 0 pwl(0 {vdd-0.4} 2n {vdd-0.4} 2.02n {vdd} 6n {vdd} 6.02n {vdd-0.4} 8n {vdd-0.4} 8.02n {vdd})
xbuf cin cin_n b b_n vbn vdd 0 ubx_buf
xdriver b b_n ck ck_n vbn vdd 0 ubx_ckdrv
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

* LEVELS, LAST 0.5 ns OF EACH HOLD WITH D OPPOSITE
meas tran q_h1o avg v(q) from=5.5n to=6n
meas tran q_h0o avg v(q) from=11.5n to=12n
meas tran q_n_h1o avg v(q_n) from=5.5n to=6n
meas tran q_n_h0o avg v(q_n) from=11.5n to=12n
meas tran ck_h1o avg v(ck) from=5.5n to=6n

* STATE CHECK
* min where the state wants a positive difference, max where it wants a negative one. The clock must be high in
* t1 and t0, and in h1o and h0o low, with D opposite the stored value and the stored value kept.
let clock = v(ck) - v(ck_n)
let data = v(d) - v(d_n)
let stored = v(q) - v(q_n)
meas tran clock_t1 min clock from=1.5n to=2n
meas tran clock_h1o max clock from=5.5n to=6n
meas tran clock_t0 min clock from=7.5n to=8n
meas tran clock_h0o max clock from=11.5n to=12n
meas tran data_h1o max data from=5.5n to=6n
meas tran data_h0o min data from=11.5n to=12n
meas tran stored_h1o min stored from=5.5n to=6n
meas tran stored_h0o max stored from=11.5n to=12n
let states_ok = 1
if clock_t1 <= 0 | clock_h1o >= 0 | clock_t0 <= 0 | clock_h0o >= 0
  let states_ok = 0
  echo state check: the clock is not high in t1 and t0 and low in h1o and h0o
end
if data_h1o >= 0 | data_h0o <= 0
  let states_ok = 0
  echo state check: D is not opposite the stored value in h1o or h0o
end
if stored_h1o <= 0 | stored_h0o >= 0
  let states_ok = 0
  echo state check: Q does not keep 1 through h1o or 0 through h0o
end

* SWING IN HOLD WITH D OPPOSITE
* Each output's level with 1 stored less its level with 0 stored; the least of both, 0 if a state was missed.
let hold_q_mv = 1000 * (q_h1o - q_h0o)
let hold_q_n_mv = 1000 * (q_n_h0o - q_n_h1o)
let hold_least_mv = hold_q_mv
let hold_output = 1
if hold_q_n_mv < hold_least_mv
  let hold_least_mv = hold_q_n_mv
  let hold_output = 2
end
let hold_mv = hold_least_mv * states_ok

* hold_output is 1 for Q and 2 for Q_N
let supply_v = v(vdd)[0]
let ck_low_drop_mv = 1000 * (supply_v - ck_h1o)
print supply_v ck_low_drop_mv hold_q_mv hold_q_n_mv hold_least_mv hold_output states_ok hold_mv
.endc
.end
