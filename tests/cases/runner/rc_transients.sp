RC step run three times, once as the yardstick and then through 1k and 2k
V1 in 0 PWL(0 0 1n 0 1.1n 0.7)
R1 in out 1k
C1 out 0 1p
.control
let transients = 0
tran 10p 1n
let transients = transients + 1
rusage time
tran 10p 5n
let transients = transients + 1
meas tran d1 trig v(in) val=0.35 rise=1 targ v(out) val=0.35 rise=1
alter r1 2k
tran 10p 5n
let transients = transients + 1
meas tran d2 trig v(in) val=0.35 rise=1 targ v(out) val=0.35 rise=1
print transients
.endc
.end
