/* Header case with a broken group: the delay template misses its closing parenthesis.
   The other values are those of the good header case. */
library (wearsheet_header_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  default_max_transition : 640;
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1;
  nom_temperature : 40;
  nom_voltage : 0.65;
  output_threshold_pct_fall : 48;
  output_threshold_pct_rise : 52;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 15;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 85;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 4, 8, 16, 32, 64");
    index_2 ("3, 6, 12, 24, 48, 96, 192");
  }
  lu_table_template (delay_template_7x7 {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.5, 3, 6, 12, 24, 48, 96");
    index_2 ("0.5, 1, 2, 4, 8, 16, 32");
  }
  input_voltage (case_input) {
    vil : 0.1;
    vih : 0.6;
    vimin : -0.05;
    vimax : 0.7;
  }
  output_voltage (case_output) {
    vol : 0.05;
    voh : 0.55;
    vomin : 0;
    vomax : 0.65;
  }
  cell (NOTREAD) {
    this group is cut away before parsing ( so it is never read
  }
}
