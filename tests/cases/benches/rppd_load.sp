* one rppd load of ubx_buf, 0.4 V across it at the typical corner
.lib cornerRES.lib res_typ
.temp 25
vtop top 0 1.2
vbottom bottom 0 0.8
xload bottom top top rppd w=0.5u l=2.41u
.control
op
let load_ohm = 0.4 / i(vbottom)
print load_ohm
.endc
.end
