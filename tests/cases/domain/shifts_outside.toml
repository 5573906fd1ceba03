# every transistor at 60 mV with its sign
cell = "DFFHQNx1_ASAP7_75t_R"

[shifts]
M0 = 0.06
M1 = 0.06
M2 = 0.06
M3 = 0.06
M4 = 0.06
M5 = 0.06
M6 = 0.06
M7 = 0.06
M8 = 0.06
M9 = 0.06
M10 = 0.06
M11 = 0.06
M12 = -0.06
M13 = -0.06
M14 = -0.06
M15 = -0.06
M16 = -0.06
M17 = -0.06
M18 = -0.06
M19 = -0.06
M20 = -0.06
M21 = -0.06
M22 = -0.06
M23 = -0.06
