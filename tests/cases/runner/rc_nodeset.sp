RC divider started from the nodesets of its operating point
.include "nodeset.sp"
V1 in 0 PWL(0 0.7 1n 0.7 1.1n 0)
R1 in mid 1k
R2 mid 0 3k
C1 mid 0 1p
.control
let transients = 0
tran 10p 3n
let transients = transients + 1
rusage time
meas tran level find v(mid) at=0.5n
meas tran fall trig v(in) val=0.35 fall=1 targ v(mid) val=0.26 fall=1
print transients
.endc
.end
