* nmos operating point
.lib cornerMOSlv.lib mos_tt
vd d 0 0.6
vg g 0 0.6
xm d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
op
let id = -i(vd)
print id
.endc
.end
