
* FIVE BUFFERS FROM A CLOCK WITH 10 PER CENT EDGES
vin a0 0 pulse({vdd-0.4} {vdd} 0 %edge %edge %flat %period)
vin_n a0_n 0 pulse({vdd} {vdd-0.4} 0 %edge %edge %flat %period)
x1 a0 a0_n a1 a1_n vbn vdd 0 ubx_buf
x2 a1 a1_n a2 a2_n vbn vdd 0 ubx_buf
x3 a2 a2_n a3 a3_n vbn vdd 0 ubx_buf
x4 a3 a3_n a4 a4_n vbn vdd 0 ubx_buf
x5 a4 a4_n a5 a5_n vbn vdd 0 ubx_buf

* VBN HOLD WHILE THE CHAIN SETTLES
* The first edges draw gate charge from the five tails, and VBN takes about 10 ns to recover through the
* diode. A 1 nF capacitor, charged to the operating point, holds VBN until t = %release s and is then switched off.
chold hold 0 1n
shold vbn hold release 0 holdswitch
vrelease release 0 pwl(0 1 %release 1 %opened 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.tran %step %stop 0 %step

* STAGE THREE, EACH CYCLE AFTER SETTLING
%cycles
.end
