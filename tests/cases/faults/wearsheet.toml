# signoff configuration of the planted-fault check's test case
include = "tests/cases/faults/wearsheet.limits.toml"
name = "wearsheet"

[[fault]]
patch = "tests/faults/chi_swapped.patch"
build = "make stress-lib"
fails = "arcs:DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/rise"

[[fault]]
patch = "tests/faults/pmos_sign.patch"
build = "make stress-lib"
fails = "arcs:DFFHQNx1_ASAP7_75t_R/tt_stress/slew/CLK-QN/fall"

[[fault]]
patch = "tests/faults/no_relaxation.patch"
build = "make stress-lib"
fails = "arcs:DFFHQNx1_ASAP7_75t_R/tt_stress/delay/CLK-QN/fall"
