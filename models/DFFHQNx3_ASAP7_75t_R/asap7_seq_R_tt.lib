library (asap7_seq_R_tt) {
  /* Written by wearsheet for run release-DFFHQNx3_ASAP7_75t_R-a0bb12a. The tables come from wearsheet's own ngspice runs. */
  /* Units, thresholds and index grids follow the kit header asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib. */
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0,ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_max_transition : 320;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 0.7;
  nom_temperature : 25;
  operating_conditions (PVT_0P70V_25C) {
    process : 1;
    voltage : 0.7;
    temperature : 25;
  }
  default_operating_conditions : PVT_0P70V_25C;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }

  cell (DFFHQNx3_ASAP7_75t_R) {
    area : 0.32076;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.470799;
      rise_capacitance : 0.470799;
      fall_capacitance : 0.470097;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.54363;
      rise_capacitance : 0.54363;
      fall_capacitance : 0.542143;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.96094, 8.53594, 6.63594, 3.78594, 0.460938, -4.28906, -10.9391", \
            "10.9609, 10.0109, 8.11094, 5.26094, 1.46094, -3.28906, -9.93906", \
            "13.3859, 11.9609, 10.0609, 7.21094, 3.88594, -1.33906, -7.98906", \
            "17.2359, 15.8109, 13.4359, 10.5859, 6.78594, 2.03594, -4.61406", \
            "22.5109, 21.0859, 18.7109, 15.3859, 11.1109, 6.36094, -0.289062", \
            "30.6359, 29.2109, 26.3609, 22.0859, 17.3359, 11.6359, 4.51094", \
            "41.1359, 39.7109, 36.3859, 32.1109, 26.4109, 19.7609, 11.6859" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.66016, 0.235156, -2.61484, -8.31484, -17.8148, -30.1648, -46.7898", \
            "2.66016, 1.23516, -1.61484, -7.31484, -16.3398, -28.6898, -45.3148", \
            "5.08516, 3.66016, 0.810156, -4.88984, -13.9148, -26.7398, -43.3648", \
            "9.88516, 7.98516, 5.13516, -0.564844, -10.0648, -22.8898, -40.4648", \
            "17.0602, 15.6352, 12.3102, 6.61016, -3.36484, -17.1398, -35.1898", \
            "28.0352, 26.1352, 22.8102, 16.6352, 7.13516, -7.11484, -27.0648", \
            "42.3352, 40.9102, 37.5852, 30.9352, 20.9602, 6.71016, -14.1898" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.71094, -2.76094, -0.860938, 1.51406, 5.31406, 9.58906, 16.2391", \
            "-4.71094, -3.76094, -1.86094, 0.514062, 3.83906, 8.58906, 15.2391", \
            "-6.66094, -5.71094, -3.81094, -1.43594, 1.88906, 6.63906, 13.2891", \
            "-9.56094, -8.61094, -6.71094, -4.33594, -1.01094, 3.73906, 10.3891", \
            "-13.8859, -12.4609, -10.5609, -7.71094, -4.38594, 0.364063, 6.53906", \
            "-19.6359, -18.2109, -15.8359, -12.9859, -9.18594, -3.96094, 2.21406", \
            "-26.8109, -25.8609, -23.4859, -20.6359, -16.3609, -11.1359, -4.48594" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.9141, 13.3391, 16.1891, 21.8891, 29.9641, 41.3641, 56.0891", \
            "10.4141, 11.8391, 14.6891, 20.3891, 28.9391, 39.8641, 55.0641", \
            "7.96406, 9.38906, 12.7141, 18.4141, 26.9641, 38.3641, 53.5641", \
            "5.51406, 6.93906, 10.2641, 15.9641, 24.5141, 36.3891, 51.1141", \
            "2.58906, 4.01406, 6.86406, 13.0391, 22.0641, 33.9391, 49.6141", \
            "-2.71094, -1.28594, 1.56406, 8.68906, 18.6641, 31.4891, 47.6391", \
            "-9.43594, -8.01094, -5.63594, 1.01406, 11.9391, 26.6641, 44.7141" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 92.16;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "62.5642, 67.5892, 75.3841, 87.5451, 106.813, 140.286, 203.741", \
            "64.0246, 69.0427, 76.8436, 89.0068, 108.275, 141.74, 205.2", \
            "67.0279, 72.0462, 79.856, 92.0152, 111.28, 144.751, 208.204", \
            "72.7037, 77.6982, 85.5188, 97.6721, 116.908, 150.407, 213.844", \
            "81.4517, 86.4968, 94.2934, 106.478, 125.738, 159.221, 222.666", \
            "93.9629, 99.0013, 106.793, 118.956, 138.156, 171.652, 235.143", \
            "111.353, 116.377, 124.178, 136.344, 155.567, 189.094, 252.535" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.2912, 30.098, 40.0992, 57.4868, 89.9967, 155.452, 289.735", \
            "24.3368, 30.0579, 40.1238, 57.5738, 89.9993, 155.456, 289.728", \
            "24.3291, 30.0454, 40.1916, 57.6102, 90.0178, 155.45, 289.73", \
            "24.2643, 30.1151, 40.1049, 57.647, 89.6859, 155.45, 289.73", \
            "24.4871, 30.1393, 40.1034, 57.5787, 89.9942, 155.451, 289.728", \
            "24.4268, 30.2389, 40.1056, 57.5491, 89.9039, 155.462, 289.713", \
            "24.4805, 30.176, 40.1586, 57.615, 89.7708, 155.42, 289.72" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "70.0162, 75.2649, 83.5769, 95.9886, 114.434, 144.802, 199.601", \
            "71.5075, 76.7468, 85.0604, 97.4745, 115.938, 146.295, 201.082", \
            "74.5554, 79.7938, 88.1055, 100.514, 118.98, 149.333, 204.103", \
            "80.3562, 85.6248, 93.9127, 106.334, 124.786, 155.157, 209.922", \
            "89.33, 94.5888, 102.895, 115.328, 133.731, 164.105, 218.886", \
            "102.05, 107.299, 115.612, 128.035, 146.488, 176.834, 231.649", \
            "119.622, 124.889, 133.202, 145.626, 164.104, 194.47, 249.252" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "28.4789, 33.7294, 42.1417, 56.0982, 81.7867, 132.226, 235.508", \
            "28.4868, 33.6744, 42.1384, 56.1536, 81.8047, 132.362, 235.51", \
            "28.7631, 33.8481, 42.2029, 56.2057, 81.7765, 132.056, 235.484", \
            "28.5111, 33.7729, 42.3237, 56.1414, 81.9632, 132.281, 235.502", \
            "28.7588, 34.0449, 42.4821, 56.2379, 82.0112, 132.323, 235.437", \
            "28.7621, 34.0573, 42.4893, 56.2426, 81.8424, 132.161, 235.446", \
            "28.8448, 34.0215, 42.3476, 56.3661, 81.9191, 132.165, 235.513" \
          );
        }
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
