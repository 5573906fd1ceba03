# Workload table of a stress card with no NMOS duty

[workload]
name = "nbti_half"
pmos_duty = 0.5
