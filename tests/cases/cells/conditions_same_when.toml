# Latch whose constraint has two conditions with the same when

name = "LATCHx1"
kind = "latch"
clock = "CLK"
load_factor = 0.5

[pins.CLK]
direction = "input"
clock = true

[pins.D]
direction = "input"

[pins.S]
direction = "input"

[pins.Q]
direction = "output"
function = "IQ"

[storage]
group = "latch"
names = ["IQ", "IQN"]
enable = "!CLK"
data_in = "D"

[[state]]
name = "data_low"
when = "!S"
held = {S = 0}
stores = "D"
outputs = {Q = "direct"}

[[state]]
name = "data_high"
when = "!S"
held = {S = 1}
stores = "D"
outputs = {Q = "direct"}

[[delay]]
related = "CLK"
output = "Q"
timing_type = "falling_edge"
timing_sense = "non_unate"
states = ["data_low", "data_high"]

[[constraint]]
pin = "D"
related = "CLK"
types = ["setup_rising", "hold_rising"]
output = "Q"
states = ["data_low", "data_high"]

[[capacitance]]
pin = "D"
held = [{CLK = 0}]
