* r1: rppd w=0.5u l=2.37u, resistance at the corners, bulk on VDD or VSS, voltage and temperature
.lib cornerRES.lib res_typ
.temp 25
vdd top 0 1.2
vlo bot 0 0.8
vbn bn 0 1.2
xr top bot bn rppd w=0.5u l=2.37u
.control
op
let r_typ_bulk_vdd = (v(top)-v(bot))/abs(i(vlo))
print r_typ_bulk_vdd
alter vbn dc = 0
op
let r_bulk_vss = (v(top)-v(bot))/abs(i(vlo))
print r_bulk_vss
alter vbn dc = 1.2
alter vlo dc = 1.1
op
let r_0v1 = (v(top)-v(bot))/abs(i(vlo))
print r_0v1
alter vlo dc = 0.6
op
let r_0v6 = (v(top)-v(bot))/abs(i(vlo))
print r_0v6
alter vlo dc = 0.8
set temp = 125
op
let r_125c = (v(top)-v(bot))/abs(i(vlo))
print r_125c
set temp = -40
op
let r_m40c = (v(top)-v(bot))/abs(i(vlo))
print r_m40c
.endc
.end
