# workloads_at_one.toml with the clock duty of gated just above 1.

[[workload]]
name = "best"
memory = 0.1
reads = 0.1
sequence = "R0R1"
idle = "off"

[[workload]]
name = "mid"
memory = 1.0
reads = 1.0
sequence = "R0"
idle = "off"

[[workload]]
name = "worst"
memory = 0.9
reads = 0.9
sequence = "R0"
idle = "off"

[[workload]]
name = "gated"
active = 1.0
clock = 1.000001
data = 1.0
idle = "clock_low"
