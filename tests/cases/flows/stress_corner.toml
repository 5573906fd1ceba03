# flow naming the stress corner, which only make stress-lib builds
cells = ["DFFHQNx1_ASAP7_75t_R"]
corners = ["tt", "tt_stress"]
