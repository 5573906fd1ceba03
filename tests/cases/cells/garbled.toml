# Latch description that is not TOML

name = "LATCHx1"
kind = "latch"
clock = "CLK"

[pins.CLK
direction = "input"
clock = true
