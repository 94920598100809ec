* CLOCK INTO THE CLOCK PATH, AND D, AT THE DATA LEVELS
* Six states of %phase s each: transparent with D high, hold with D equal, hold with D opposite,
* then the same three with Q low.
vck ck_in 0 pwl(0 {vdd} %t1 {vdd} %t1e {vdd-0.4} %t3 {vdd-0.4} %t3e {vdd} %t4 {vdd} %t4e {vdd-0.4})
vck_n ck_in_n 0 pwl(0 {vdd-0.4} %t1 {vdd-0.4} %t1e {vdd} %t3 {vdd} %t3e {vdd-0.4} %t4 {vdd-0.4} %t4e {vdd})
vd d 0 pwl(0 {vdd} %t2 {vdd} %t2e {vdd-0.4} %t5 {vdd-0.4} %t5e {vdd})
vd_n d_n 0 pwl(0 {vdd-0.4} %t2 {vdd-0.4} %t2e {vdd} %t5 {vdd} %t5e {vdd-0.4})
xclock ck_in ck_in_n ck ck_n vbn vdd vclk ckgen

* LATCH UNDER TEST
xdut d d_n ck ck_n q q_n vbn vdut 0 %cell

.tran %step %stop 0 %step

* EACH STATE AT THE END OF ITS PHASE
%measures
.end
