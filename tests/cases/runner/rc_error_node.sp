RC ladder whose nodes are named error and error_node
V1 in 0 PWL(0 0 1n 0 1.1n 0.7)
R1 in error 1k
C1 error 0 1p
R2 error error_node 1k
C2 error_node 0 1p
.control
tran 10p 8n
meas tran d1 trig v(in) val=0.35 rise=1 targ v(error_node) val=0.35 rise=1
print v(error)[500] v(error_node)[500]
print d1
.endc
.end
