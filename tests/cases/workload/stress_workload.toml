# Workload table of a stress card

[workload]
name = "nbti_half"
pmos_duty = 0.5
nmos_duty = 0.0
