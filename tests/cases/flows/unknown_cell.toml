# flow naming a cell the kit does not have
cells = ["NOCELLx1_ASAP7_75t_R"]
corners = ["tt"]
