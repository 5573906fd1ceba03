# flow naming a negative lifetime
cells = ["DFFHQNx1_ASAP7_75t_R"]
corners = ["tt", "tt_traps_worst_-1e8"]
