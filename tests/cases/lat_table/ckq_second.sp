* CLOCK OF 1.2 NS, HIGH FOR THE FIRST HALF, AND D TOGGLING IN EVERY HOLD
vck ck_in 0 pulse({vdd} {vdd-0.4} 0.6n 30p 30p 0.57n 1.2n)
vck_n ck_in_n 0 pulse({vdd-0.4} {vdd} 0.6n 30p 30p 0.57n 1.2n)
xclock ck_in ck_in_n ck ck_n vbn vdd vclk ckgen
vd d_in 0 pulse({vdd-0.4} {vdd} 0.9n 30p 30p 1.17n 2.4n)
vd_n d_in_n 0 pulse({vdd} {vdd-0.4} 0.9n 30p 30p 1.17n 2.4n)
xshape d_in d_in_n d_sh d_sh_n vbn vdd 0 ubx_buf
xdrive d_sh d_sh_n d d_n vbn vdd 0 ubx_buf

* LATCH, LOADED AS IN THE TABLE'S DELAY BENCH
xdut d d_n ck ck_n q q_n vbn vdut 0 %cell
xload q q_n ck_n ck z z_n vbn vdd 0 %cell

.control
set wr_singlescale
set wr_vecnames
tran 1p 5.6n 0 1p
wrdata wave.txt v(ck) v(ck_n) v(q) v(q_n)
.endc
.end
