/* Liberty file that does not parse, its timing group cut short, written for tests/test_specify_check.py */
library (asap7_seq_R_tt) {
  time_unit : "1ps";
  capacitive_load_unit (1.0,ff);
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      timing () {
        related_pin : "CLK"
        timing_type : rising_edge;
