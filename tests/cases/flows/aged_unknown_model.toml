# flow naming an unknown model
cells = ["DFFHQNx1_ASAP7_75t_R"]
corners = ["tt", "tt_nokit_worst_1e8"]
