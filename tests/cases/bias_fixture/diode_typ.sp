* diode-connected tail unit with 50 uA, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25

vdd vdd 0 1.2
iref vdd d 50u
xm1 d d 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

.control
  op
  let vgs = v(d)
  print vgs
.endc
.end
