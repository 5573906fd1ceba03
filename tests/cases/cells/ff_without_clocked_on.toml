# Flip-flop whose storage group has no clocked_on

name = "FLOPx1"
kind = "flip-flop"
clock = "CLK"

[pins.CLK]
direction = "input"
clock = true

[pins.D]
direction = "input"

[pins.QN]
direction = "output"
function = "IQN"

[storage]
group = "ff"
names = ["IQN", "IQNN"]
next_state = "!D"

[[state]]
name = "data"
when = ""
held = {}
stores = "D"
outputs = {QN = "inverted"}

[[delay]]
related = "CLK"
output = "QN"
timing_type = "rising_edge"
timing_sense = "non_unate"
states = ["data"]

[[constraint]]
pin = "D"
related = "CLK"
types = ["setup_rising", "hold_rising"]
output = "QN"
states = ["data"]

[[capacitance]]
pin = "D"
held = [{CLK = 0}]
