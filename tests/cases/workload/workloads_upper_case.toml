# workloads_good.toml with gated named Gated, which an aged corner's name cannot carry.

[[workload]]
name = "best"
memory = 0.1
reads = 0.1
sequence = "R0R1"
idle = "off"

[[workload]]
name = "mid"
memory = 0.5
reads = 0.5
sequence = "R0"
idle = "off"

[[workload]]
name = "worst"
memory = 0.9
reads = 0.9
sequence = "R0"
idle = "off"

[[workload]]
name = "Gated"
active = 0.01
clock = 0.5
data = 0.5
idle = "clock_low"
