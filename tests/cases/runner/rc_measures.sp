RC step with two measures that succeed and one that fails
V1 in 0 PWL(0 0 1n 0 1.1n 0.7)
R1 in out 1k
C1 out 0 1p
.control
let transients = 0
tran 10p 5n
let transients = transients + 1
rusage time
meas tran d1 trig v(in) val=0.35 rise=1 targ v(out) val=0.35 rise=1
meas tran level find v(out) at=4n
meas tran d0 trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1
print d1
print transients
.endc
.end
