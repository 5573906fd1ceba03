# flow naming an unknown workload
cells = ["DFFHQNx1_ASAP7_75t_R"]
corners = ["tt", "tt_rd_typical_1e8"]
