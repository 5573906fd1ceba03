RC divider operating point
V1 in 0 0.7
R1 in mid 1k
R2 mid 0 3k
C1 mid 0 1p
.control
op
wrnodev operating_point.ic
.endc
.end
