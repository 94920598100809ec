* rc step, measures in the netlist
v1 in 0 pulse(0 1 100p 1f 1f 1 2)
r1 in out 10k
c1 out 0 100f
.tran 1p 5n
.meas tran t50 when v(out)=0.5 rise=1
.meas tran vavg avg v(out) from=1n to=2n
.end
