# Arc bounds of the planted-fault check's test case
kind = "models"
kit = "asap7"

[limits]
reference_plain_pct = 25
arc_error_pct = 5
arc_error_ps = 2
