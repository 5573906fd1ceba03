cell = "DFFHQNx1_ASAP7_75t_R"

[offsets]
M0 = 0.01
