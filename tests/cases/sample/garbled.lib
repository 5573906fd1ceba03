library (garbled) {
  time_unit : "1ps";
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.96094, 8.49609, 6.54297, 3.61328, 0.195312, -5.17578, -12.0117", \
            "11.4609, 9.99609, 8.04297, 5.11328, 1.1
