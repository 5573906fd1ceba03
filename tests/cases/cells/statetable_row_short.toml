# Clock gate whose statetable row has one input too few

name = "GATEx1"
kind = "clock-gate"
clock = "CLK"
clock_gating_integrated_cell = "latch_posedge"

[pins.CLK]
direction = "input"
clock = true
clock_gate_clock_pin = true

[pins.ENA]
direction = "input"
clock_gate_enable_pin = true

[pins.GCLK]
direction = "output"
clock_gate_out_pin = true
state_function = "CLK & IQ"

[pins.IQ]
direction = "internal"
internal_node = "IQ"

[storage]
group = "statetable"
names = [["CLK", "ENA"], ["IQ"]]
table = "L L : - : L, H : - : H, H - : - : N"

[[state]]
name = "enable"
when = "ENA"
held = {ENA = 1}
stores = "CLK"
outputs = {GCLK = "direct"}

[[state]]
name = "ena"
when = ""
held = {}
stores = "ENA"
outputs = {GCLK = "direct"}

[[delay]]
related = "CLK"
output = "GCLK"
timing_type = "combinational_rise"
timing_sense = "positive_unate"
states = ["enable"]

[[delay]]
related = "CLK"
output = "GCLK"
timing_type = "combinational_fall"
timing_sense = "positive_unate"
states = ["enable"]

[[constraint]]
pin = "ENA"
related = "CLK"
types = ["setup_rising", "hold_rising"]
output = "GCLK"
states = ["ena"]

[[capacitance]]
pin = "CLK"
held = [{ENA = 0}]
