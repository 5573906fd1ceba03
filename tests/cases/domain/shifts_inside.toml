# reaction_diffusion under the worst preset at 1e+08 s
cell = "DFFHQNx1_ASAP7_75t_R"

[shifts]
M0 = 0.0193715
M1 = 0.0193715
M2 = 0.0
M3 = 0.0
M4 = 0.0
M5 = 0.0
M6 = 0.0256866
M7 = 0.0193715
M8 = 0.0193715
M9 = 0.0256866
M10 = 0.0
M11 = 0.0
M12 = -0.041414
M13 = -0.041414
M14 = -0.0549147
M15 = -0.041414
M16 = -0.041414
M17 = -0.0549147
M18 = 0.0
M19 = 0.0
M20 = 0.0
M21 = 0.0
M22 = -0.0549147
M23 = -0.0549147
