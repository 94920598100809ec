* rc step
v1 in 0 pulse(0 1 100p 1f 1f 1 2)
r1 in out 10k
c1 out 0 100f
.control
tran 1p 5n
meas tran t50 when v(out)=0.5 rise=1
meas tran never when v(out)=2 rise=1
.endc
.end
