library (asap7_seq_R_tt_rd_worst_1e8) {
  /* Written by wearsheet for run ci-ce2d17c. The tables come from wearsheet's own ngspice runs. */
  /* Aged from tt by the reaction-diffusion model of bti.toml, workload worst, lifetime 1e+08 s. The card's parameters are assumptions, not fitted to silicon. */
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
      capacitance : 0.463131;
      rise_capacitance : 0.462914;
      fall_capacitance : 0.463131;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.531029;
      rise_capacitance : 0.530867;
      fall_capacitance : 0.531029;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.48594, 8.06094, 6.16094, 2.36094, -2.38906, -9.03906, -18.0641", \
            "10.9859, 9.56094, 7.18594, 3.38594, -1.36406, -8.01406, -16.5641", \
            "12.9609, 11.5359, 9.16094, 5.83594, 0.610937, -6.03906, -15.0641", \
            "16.8359, 15.4109, 13.0359, 9.23594, 4.01094, -2.63906, -11.6641", \
            "22.6109, 20.7109, 17.8609, 13.5859, 8.36094, 1.23594, -7.78906", \
            "29.8109, 27.9109, 24.5859, 19.8359, 13.6609, 6.06094, -2.96406", \
            "37.0109, 35.1109, 31.7859, 26.0859, 18.9609, 10.4109, 0.43594" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.08516, 1.66016, -1.18984, -7.83984, -18.2898, -33.0148, -53.4398", \
            "4.56016, 3.13516, 0.28516, -6.36484, -16.3398, -31.5398, -51.4898", \
            "7.46016, 6.03516, 2.71016, -2.98984, -13.4398, -28.1648, -48.5898", \
            "13.2102, 11.7852, 8.46016, 2.28516, -8.1648, -22.8898, -43.3148", \
            "24.1852, 22.2852, 18.9602, 12.7852, 2.33516, -13.3398, -34.7148", \
            "41.3352, 39.9102, 36.5852, 29.4602, 19.0102, 2.86016, -19.9398", \
            "68.4602, 66.5602, 62.7602, 56.1102, 44.7102, 28.5602, 4.8102" \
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
            "-3.23594, -1.81094, 0.56406, 3.88906, 8.16406, 14.8141, 23.3641", \
            "-4.26094, -2.83594, -0.93594, 2.38906, 7.13906, 13.7891, 22.3391", \
            "-6.23594, -4.81094, -2.91094, 0.41406, 5.16406, 11.8141, 20.3641", \
            "-9.1609, -7.73594, -5.83594, -2.51094, 2.71406, 9.36406, 17.9141", \
            "-12.5609, -11.6109, -9.2359, -5.43594, -0.68594, 5.96406, 14.5141", \
            "-16.9109, -15.4859, -13.1109, -9.3109, -4.08594, 2.56406, 11.1141", \
            "-19.8359, -18.4109, -16.0359, -12.2359, -6.5359, 0.5891, 9.13906" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.9008, 13.8008, 16.6508, 22.8258, 32.3258, 45.6258, 63.6758", \
            "9.92578, 11.3508, 14.6758, 20.8508, 30.3508, 43.6508, 62.1758", \
            "6.52578, 7.95078, 11.2758, 17.4508, 26.9508, 40.7258, 59.7258", \
            "1.70078, 3.12578, 6.45078, 12.6258, 22.6008, 36.3758, 55.3758", \
            "-5.49922, -4.07422, -1.22422, 4.95078, 15.4008, 29.6508, 49.1258", \
            "-16.9742, -16.0242, -13.1742, -7.47422, 3.45078, 19.1258, 39.5508", \
            "-35.0992, -33.6742, -30.8242, -25.5992, -16.0992, 0.05078, 22.3758" \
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
            "55.8338, 61.7627, 71.4627, 87.6449, 116.672, 173.163, 285.378", \
            "57.3692, 63.3087, 73.0084, 89.188, 118.231, 174.656, 286.88", \
            "60.5418, 66.4574, 76.1684, 92.3463, 121.35, 177.753, 289.977", \
            "66.674, 72.5802, 82.2895, 98.4954, 127.49, 183.832, 296.097", \
            "76.6594, 82.5916, 92.2966, 108.492, 137.476, 193.837, 306.057", \
            "91.1152, 97.0495, 106.75, 122.938, 151.953, 208.282, 320.519", \
            "111.478, 117.42, 127.117, 143.308, 172.283, 228.684, 340.9" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.001, 29.2873, 44.49, 72.6908, 129.548, 246.395, 483.436", \
            "21.0038, 29.4362, 44.4427, 72.6571, 129.546, 246.303, 483.436", \
            "21.0143, 29.4247, 44.4728, 72.7793, 129.733, 246.35, 483.423", \
            "21.004, 29.3436, 44.4822, 72.8257, 129.619, 246.385, 483.441", \
            "20.9954, 29.3969, 44.4917, 72.4641, 129.627, 246.358, 483.388", \
            "20.9966, 29.3889, 44.4694, 72.3222, 129.618, 246.3, 483.414", \
            "21.0447, 29.4995, 44.504, 72.8261, 129.802, 246.441, 483.432" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "47.8891, 53.4785, 62.2224, 75.2213, 96.8728, 136.907, 215.697", \
            "49.4545, 55.0485, 63.7857, 76.7892, 98.4246, 138.5, 217.265", \
            "52.6365, 58.2233, 66.9732, 79.9914, 101.585, 141.693, 220.457", \
            "58.8345, 64.4069, 73.1459, 86.1767, 107.774, 147.879, 226.638", \
            "68.7869, 74.4009, 83.1232, 96.1585, 117.773, 157.851, 236.647", \
            "83.2976, 88.9054, 97.6511, 110.705, 132.405, 172.421, 251.215", \
            "103.806, 109.373, 118.136, 131.193, 152.872, 192.952, 271.723" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.491, 26.0369, 36.4001, 55.338, 92.5069, 168.913, 326.405", \
            "19.4493, 26.0698, 36.44, 55.4916, 92.6817, 169.131, 326.374", \
            "19.4806, 26.0305, 36.4907, 55.4633, 92.7581, 169.144, 326.36", \
            "19.5298, 25.9814, 36.4768, 55.3974, 92.5416, 169.117, 326.443", \
            "19.5196, 26.0006, 36.4649, 55.3469, 92.7337, 168.966, 326.362", \
            "19.5739, 26.1418, 36.5707, 55.5519, 92.6504, 169.13, 326.448", \
            "19.8021, 26.2696, 36.7878, 55.7207, 92.6718, 169.214, 326.469" \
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
