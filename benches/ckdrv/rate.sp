* CLOCK WITH 10 PER CENT EDGES THROUGH A SHAPER AND A DRIVER, BOTH ubx_buf
vin a0 0 pulse({vdd-0.4} {vdd} 0 %edge %edge %flat %period)
vin_n a0_n 0 pulse({vdd} {vdd-0.4} 0 %edge %edge %flat %period)
xshape a0 a0_n a1 a1_n vbn vdd 0 ubx_buf
xdrive a1 a1_n a a_n vbn vdd 0 ubx_buf

* VBN HOLD WHILE THE CLOCK STARTS
* A 1 nF capacitor, charged to the operating point, holds VBN until t = %release s and is then switched off,
* as in the ubx_buf chain bench.
chold hold 0 1n
shold vbn hold release 0 holdswitch
vrelease release 0 pwl(0 1 %release 1 %opened 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.tran %step %stop 0 %step

* EACH CYCLE AFTER SETTLING
%cycles
.end
