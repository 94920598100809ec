* ubx_ckdrv load resistor alone at %corner
.lib cornerRES.lib %res
.temp %temp

* THE LOAD'S rppd, BODY ON ITS UPPER END, CARRYING THE NOMINAL TAIL CURRENT
vtop top 0 %vdd
iload bottom 0 %current
xload top bottom top rppd w=%w l=%l

.control
op
let load_drop = v(top) - v(bottom)
print load_drop
.endc
.end
