library (asap7_seq_R_tt) {
  /* Written by wearsheet for run release-DFFHQNx1_ASAP7_75t_R-a448b4f. The tables come from wearsheet's own ngspice runs. */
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

  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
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
      capacitance : 0.471034;
      rise_capacitance : 0.471034;
      fall_capacitance : 0.46959;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.544164;
      rise_capacitance : 0.543457;
      fall_capacitance : 0.544164;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.96094, 8.53594, 6.63594, 3.78594, -0.0140625, -5.23906, -11.8891", \
            "11.4609, 10.0359, 7.66094, 4.81094, 1.01094, -3.73906, -10.3891", \
            "13.4359, 12.0109, 10.1109, 7.26094, 3.46094, -1.76406, -8.41406", \
            "17.3109, 15.8859, 13.5109, 10.1859, 6.38594, 1.63594, -5.48906", \
            "23.0859, 21.1859, 18.8109, 15.0109, 10.7359, 5.51094, -1.13906", \
            "30.7609, 29.3359, 26.4859, 22.2109, 16.9859, 10.8109, 3.68594", \
            "41.2859, 39.8609, 36.5359, 31.7859, 26.0859, 18.9609, 10.4109" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.66016, 0.235156, -2.61484, -8.78984, -18.2898, -30.6398, -47.2648", \
            "2.66016, 1.23516, -1.61484, -7.78984, -16.8148, -29.1648, -45.7898", \
            "5.08516, 3.66016, 0.335156, -5.36484, -14.3898, -27.2148, -43.8398", \
            "9.41016, 7.98516, 4.66016, -1.03984, -10.5398, -23.3648, -40.4648", \
            "16.5852, 15.1602, 11.8352, 5.66016, -3.83984, -17.6148, -35.6648", \
            "27.0852, 25.6602, 22.3352, 15.6852, 6.18516, -8.06484, -28.0148", \
            "41.8602, 39.9602, 36.6352, 30.4602, 20.4852, 5.76016, -15.1398" \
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
            "-3.71094, -2.76094, -1.33594, 1.03906, 4.83906, 9.58906, 15.7641", \
            "-5.21094, -4.26094, -2.36094, 0.0140625, 3.33906, 8.56406, 14.7391", \
            "-7.18594, -6.23594, -4.33594, -1.96094, 1.83906, 6.58906, 12.7641", \
            "-10.1109, -9.16094, -7.26094, -4.88594, -1.08594, 3.66406, 10.3141", \
            "-14.4609, -13.0359, -11.1359, -8.28594, -4.96094, 0.264063, 6.43906", \
            "-20.2359, -18.8109, -16.9109, -13.5859, -9.78594, -4.56094, 2.08906", \
            "-27.9109, -26.4859, -24.5859, -21.2609, -16.9859, -11.7609, -4.63594" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.4258, 12.8508, 15.7008, 21.4008, 29.4758, 40.4008, 55.6008", \
            "9.92578, 11.3508, 14.2008, 19.9008, 27.9758, 39.3758, 54.5758", \
            "7.47578, 8.90078, 12.2258, 17.9258, 26.0008, 37.4008, 52.6008", \
            "5.02578, 6.45078, 9.30078, 15.4758, 23.5508, 35.4258, 50.6258", \
            "1.62578, 3.05078, 5.90078, 12.0758, 21.1008, 32.9758, 48.1758", \
            "-3.67422, -2.72422, 0.125781, 6.77578, 16.7508, 29.5758, 46.2008", \
            "-10.8742, -9.92422, -7.07422, -1.37422, 9.07578, 23.8008, 41.8508" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.9329, 53.9959, 62.2247, 75.9221, 100.198, 147.165, 240.465", \
            "50.3825, 55.445, 63.6818, 77.3763, 101.672, 148.623, 241.931", \
            "53.381, 58.4458, 66.6761, 80.348, 104.648, 151.611, 244.9", \
            "59.0097, 64.0785, 72.3086, 86.0163, 110.292, 157.241, 250.555", \
            "67.7275, 72.8069, 81.0403, 94.7409, 119.038, 165.973, 259.279", \
            "80.0839, 85.1542, 93.3995, 107.062, 131.387, 178.319, 271.648", \
            "97.2439, 102.322, 110.555, 124.265, 148.609, 195.492, 288.833" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.5298, 25.6934, 38.4829, 62.771, 111.266, 210.757, 413.103", \
            "18.5307, 25.5686, 38.5931, 62.7951, 111.288, 210.754, 413.051", \
            "18.5317, 25.6959, 38.6082, 62.7873, 111.268, 210.752, 413.108", \
            "18.5381, 25.6586, 38.5996, 62.4938, 111.251, 210.713, 413.053", \
            "18.5166, 25.6433, 38.1806, 62.7922, 111.299, 210.71, 413.046", \
            "18.5873, 25.6274, 38.5066, 62.8119, 111.216, 210.745, 413.077", \
            "18.5436, 25.7554, 38.6487, 62.2576, 111.142, 210.796, 413.097" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1783, 53.7126, 62.4315, 75.4054, 97.0598, 137.134, 215.901", \
            "49.6541, 55.1856, 63.898, 76.8847, 98.5177, 138.612, 217.378", \
            "52.6855, 58.1958, 66.9078, 79.9004, 101.546, 141.623, 220.384", \
            "58.3736, 63.9299, 72.6206, 85.6442, 107.24, 147.361, 226.132", \
            "67.3327, 72.8538, 81.5425, 94.5784, 116.189, 156.279, 235.072", \
            "80.0296, 85.5506, 94.2517, 107.278, 128.939, 168.985, 247.804", \
            "97.8764, 103.362, 112.058, 125.08, 146.785, 186.825, 265.621" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.8676, 26.2381, 36.5115, 55.4113, 92.5785, 169.081, 326.399", \
            "19.8302, 26.2051, 36.4967, 55.4299, 92.8022, 169.102, 326.388", \
            "19.8332, 26.203, 36.51, 55.373, 92.709, 169.104, 326.438", \
            "19.8517, 26.2564, 36.5252, 55.2553, 92.6661, 169.115, 326.435", \
            "19.8945, 26.1705, 36.4964, 55.325, 92.5614, 169.1, 326.424", \
            "19.9485, 26.3087, 36.5944, 55.4459, 92.5503, 169.099, 326.51", \
            "20.0106, 26.3142, 36.7452, 55.6322, 92.5474, 169.091, 326.433" \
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
