# flow with a broken list
cells = ["DFFHQNx1_ASAP7_75t_R"
corners = ["tt"]
