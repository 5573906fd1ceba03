RC step with a chattering source once the output rises
V1 in 0 PWL(0 0 1n 0 1.1n 0.7)
R1 in out 1k
C1 out 0 1p
B2 x 0 V = v(out) > 0.5 ? (v(y) > 0.2 ? 0 : 0.7) : 0
R2 x y 1k
C2 y 0 1p
.control
tran 10p 5n
meas tran d1 trig v(in) val=0.35 rise=1 targ v(out) val=0.35 rise=1
meas tran level find v(out) at=4n
print d1
.endc
.end
