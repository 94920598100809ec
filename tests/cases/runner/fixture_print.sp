* bias fixture at vdd = 1.08 V
.include fixture.inc
.param vdd=1.08
vbn n 0 {vbn_fixture(vdd)}
rn n 0 1k
.control
set numdgt = 15
op
let vbn_at = v(n)
print vbn_at
.endc
.end
