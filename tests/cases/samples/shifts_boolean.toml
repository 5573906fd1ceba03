cell = "DFFHQNx1_ASAP7_75t_R"

[shifts]
M0 = 0.004
M1 = 0.006
M2 = 0.008
M3 = 0.01
M4 = 0.012
M5 = true
M6 = 0.016
M7 = 0.004
M8 = 0.006
M9 = 0.008
M10 = 0.01
M11 = 0.012
M12 = -0.014
M13 = -0.016
M14 = -0.004
M15 = -0.006
M16 = -0.008
M17 = -0.01
M18 = -0.012
M19 = -0.014
M20 = -0.016
M21 = -0.004
M22 = -0.006
M23 = -0.008
