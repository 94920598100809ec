* CLOCK FROM A DIFFERENTIAL SINE, 200 MV SINGLE-ENDED AMPLITUDE AT THE DATA LEVELS
vs ck_in 0 sin({vdd-0.2} 0.2 %frequency)
vs_n ck_in_n 0 sin({vdd-0.2} -0.2 %frequency)
xclock ck_in ck_in_n ck ck_n vbn vdd vclk ckgen

* DIVIDE-BY-TWO, STARTED WITH Q1 AND Q2 HIGH
xl1 q2_n q2 ck ck_n q1 q1_n vbn vdut 0 %cell
xl2 q1 q1_n ck_n ck q2 q2_n vbn vdut 0 %cell
.ic v(q1)={vdd} v(q1_n)={vdd-0.4} v(q2)={vdd} v(q2_n)={vdd-0.4}

* LOAD ON THE OUTPUT PAIR
%load

* VBN HOLD WHILE THE DIVIDER STARTS
* A 1 nF capacitor, charged to the operating point, holds VBN until t = %release s and is then switched off,
* as in the ubx_buf chain bench, so that the start from the set state does not pull VBN away.
chold hold 0 1n
shold vbn hold release 0 holdswitch
vrelease release 0 pwl(0 1 %release 1 %opened 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.tran %step %stop 0 %step

* EVERY OUTPUT CYCLE AFTER SETTLING, AND THE CROSSINGS OF BOTH OUTPUT PAIRS
%cycles
.end
