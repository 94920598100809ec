
* INPUT CAPACITANCE BY RC DELAY
* A steps over the declared levels behind %resistance ohm while A_N steps back ideally.
vs s 0 pulse(%from %to 100p 1p 1p 10n 20n)
vs_n a_n 0 pulse(%to %from 100p 1p 1p 10n 20n)
rs s a %resistance
xdut a a_n y vbn vdd 0 ubx_cml2cmos
xload1 out1 y vdd 0 sg13g2_inv_1
xload2 out2 y vdd 0 sg13g2_inv_1
xload3 out3 y vdd 0 sg13g2_inv_1
xload4 out4 y vdd 0 sg13g2_inv_1

* SEPARATE COPY OF THE FIRST INVERTER ON ITS OWN SUPPLY
vcopy vcopy 0 %vdd
vin_copy in_copy 0 0
%inverter

.control
tran 0.1p 2n 0 0.5p
meas tran a_t10 when v(a)=%p10 rise=1
meas tran a_t90 when v(a)=%p90 rise=1

* TRIP POINT OF THE COPY, WHERE ITS OUTPUT EQUALS ITS INPUT
dc vin_copy 0 %vdd 0.1m
let gap = v(out_copy) - v(in_copy)
meas dc copy_trip find v(in_copy) when gap=0
.endc
.end
