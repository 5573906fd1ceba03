# Workload table of a stress card with a PMOS duty written as text

[workload]
name = "nbti_half"
pmos_duty = "half"
nmos_duty = 0.0
