# workloads_at_zero.toml with the data probability of gated just below 0.

[[workload]]
name = "best"
memory = 0.1
reads = 0.1
sequence = "R0R1"
idle = "off"

[[workload]]
name = "mid"
memory = 0.0
reads = 0.0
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
active = 0.0
clock = 0.0
data = -0.000001
idle = "clock_low"
