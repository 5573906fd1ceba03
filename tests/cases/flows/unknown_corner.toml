# flow naming an unknown corner
cells = ["DFFHQNx1_ASAP7_75t_R"]
corners = ["nokit_corner"]
