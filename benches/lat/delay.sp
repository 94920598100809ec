* CLOCK, 30 PS EDGES AT THE DATA LEVELS INTO THE CLOCK PATH
* CK falls at 1.0 ns and 3.8 ns and rises at 2.0 ns and 4.8 ns.
vck ck_in 0 pwl(0 {vdd} 1n {vdd} 1.03n {vdd-0.4} 2n {vdd-0.4} 2.03n {vdd} 3.8n {vdd} 3.83n {vdd-0.4} 4.8n {vdd-0.4} 4.83n {vdd})
vck_n ck_in_n 0 pwl(0 {vdd-0.4} 1n {vdd-0.4} 1.03n {vdd} 2n {vdd} 2.03n {vdd-0.4} 3.8n {vdd-0.4} 3.83n {vdd} 4.8n {vdd} 4.83n {vdd-0.4})
xclock ck_in ck_in_n ck ck_n vbn vdd vclk ckgen

* D THROUGH A SHAPER AND A DRIVER, BOTH ubx_buf
* D rises at 1.4 ns (in hold) and 3.2 ns, and falls at 2.6 ns and 4.2 ns (in hold).
vd d_in 0 pwl(0 {vdd-0.4} 1.4n {vdd-0.4} 1.43n {vdd} 2.6n {vdd} 2.63n {vdd-0.4} 3.2n {vdd-0.4} 3.23n {vdd} 4.2n {vdd} 4.23n {vdd-0.4})
vd_n d_in_n 0 pwl(0 {vdd} 1.4n {vdd} 1.43n {vdd-0.4} 2.6n {vdd-0.4} 2.63n {vdd} 3.2n {vdd} 3.23n {vdd-0.4} 4.2n {vdd-0.4} 4.23n {vdd})
xshape d_in d_in_n d_sh d_sh_n vbn vdd 0 ubx_buf
xdrive d_sh d_sh_n d d_n vbn vdd 0 ubx_buf

* LATCH UNDER TEST, LOADED BY THE D INPUT OF A LATCH ON THE OPPOSITE CLOCK
xdut d d_n ck ck_n q q_n vbn vdut 0 %cell
xload q q_n ck_n ck z z_n vbn vdd 0 %cell

.control
tran 2p 5.4n 0 2p
let dck = v(ck) - v(ck_n)
let dd = v(d) - v(d_n)
let dq = v(q) - v(q_n)

* CK TO Q: Q RISES AT THE CK EDGE OF 2.0 NS AND FALLS AT THAT OF 4.8 NS
meas tran ck_rise1 when dck=0 rise=1 td=1.9n
meas tran q_rise1 when dq=0 rise=1 td=1.9n
meas tran ck_rise2 when dck=0 rise=1 td=4.7n
meas tran q_fall2 when dq=0 fall=1 td=4.7n
let ckq_rise = q_rise1 - ck_rise1
let ckq_fall = q_fall2 - ck_rise2

* D TO Q, TRANSPARENT: Q FALLS WITH D AT 2.6 NS AND RISES WITH D AT 3.2 NS
meas tran d_fall1 when dd=0 fall=1 td=2.5n
meas tran q_fall1 when dq=0 fall=1 td=2.5n
meas tran d_rise2 when dd=0 rise=1 td=3.1n
meas tran q_rise2 when dq=0 rise=1 td=3.1n
let dq_fall = q_fall1 - d_fall1
let dq_rise = q_rise2 - d_rise2
print ckq_rise ckq_fall dq_rise dq_fall

* STATE BEFORE EACH MEASURED EDGE
* Q must hold while D is opposite in hold (1.95 ns and 4.75 ns), and follow D while transparent.
meas tran held_low find dq at=1.95n
meas tran d_held_low find dd at=1.95n
meas tran held_high find dq at=4.75n
meas tran d_held_high find dd at=4.75n
meas tran open_high find dq at=2.55n
meas tran open_low find dq at=3.15n
.endc
.end
