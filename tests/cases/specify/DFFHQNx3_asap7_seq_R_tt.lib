/* Copy of the library models/DFFHQNx3_ASAP7_75t_R/asap7_seq_R_tt.lib of run release-DFFHQNx3_ASAP7_75t_R-1fa3ba9, kept for tests/test_specify_check.py so that its cases stay those of this library when the cell is released again */
library (asap7_seq_R_tt) {
  /* Written by wearsheet for run release-DFFHQNx3_ASAP7_75t_R-1fa3ba9. The tables come from wearsheet's own ngspice runs. */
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
            "62.5613, 67.5799, 75.3747, 87.4213, 106.603, 140.081, 203.559", \
            "64.0229, 69.0459, 76.8274, 88.8633, 108.111, 141.576, 205.036", \
            "67.0277, 72.0428, 79.8327, 91.912, 111.17, 144.615, 208.09", \
            "72.7004, 77.7025, 85.4795, 97.6458, 116.892, 150.365, 213.836", \
            "81.4519, 86.4995, 94.2988, 106.489, 125.742, 159.218, 222.673", \
            "93.9712, 99.01, 106.805, 118.971, 138.187, 171.654, 235.144", \
            "111.358, 116.382, 124.184, 136.352, 155.58, 189.096, 252.542" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.334, 30.1399, 40.1603, 57.2294, 89.9464, 155.456, 289.691", \
            "24.3389, 30.1229, 40.1563, 57.5995, 89.9542, 155.459, 289.686", \
            "24.3458, 30.0692, 40.1527, 57.2187, 90.0278, 155.454, 289.726", \
            "24.3426, 30.06, 40.0935, 57.5563, 89.7406, 155.459, 289.734", \
            "24.4876, 30.1799, 40.1883, 57.4749, 90.0525, 155.46, 289.727", \
            "24.4263, 30.2044, 40.1769, 57.4332, 89.6566, 155.385, 289.682", \
            "24.4819, 30.1477, 40.1465, 57.627, 89.7726, 155.423, 289.715" \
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
