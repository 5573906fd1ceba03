# Latch whose output has a direction that is not input, output or internal

name = "LATCHx1"
kind = "latch"
clock = "CLK"
load_factor = 0.5

[pins.CLK]
direction = "input"
clock = true

[pins.D]
direction = "input"

[pins.Q]
direction = "inout"
function = "IQ"

[storage]
group = "latch"
names = ["IQ", "IQN"]
enable = "!CLK"
data_in = "D"

[[state]]
name = "data"
when = ""
held = {}
stores = "D"
outputs = {Q = "direct"}

[[delay]]
related = "CLK"
output = "Q"
timing_type = "falling_edge"
timing_sense = "non_unate"
states = ["data"]

[[constraint]]
pin = "D"
related = "CLK"
types = ["setup_rising", "hold_rising"]
output = "Q"
states = ["data"]

[[capacitance]]
pin = "D"
held = [{CLK = 0}]
