# flow naming a lifetime of zero
cells = ["DFFHQNx1_ASAP7_75t_R"]
corners = ["tt", "tt_rd_worst_0"]
