RC step loading a card that does not exist
.include nokit/models/7nm_TT.pm
V1 in 0 PWL(0 0 1n 0 1.1n 0.7)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 5n
meas tran d1 trig v(in) val=0.35 rise=1 targ v(out) val=0.35 rise=1
print d1
.endc
.end
