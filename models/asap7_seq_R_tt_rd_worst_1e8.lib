library (asap7_seq_R_tt_rd_worst_1e8) {
  /* Written by wearsheet for run dev20a. */
  /* Aged from tt by the reaction-diffusion model of bti.toml, workload worst of workloads.toml (idle off), lifetime 1e+08 s. The card's parameters are assumptions, not fitted to silicon. The tables are predicted by the regression of run dev20a from the fresh tables at tt and 135 training samples, with no simulation of this corner. The pin capacitances are the fresh ones. */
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
            "9.66748, 8.01334, 5.78714, 2.4413, -2.15914, -8.7448, -17.8066", \
            "11.3114, 9.65877, 6.95988, 3.6164, -0.983905, -7.10212, -16.1915", \
            "13.325, 11.6733, 9.45231, 6.11345, 1.51786, -5.07508, -14.1796", \
            "17.0441, 15.3906, 12.6966, 8.88858, 4.30224, -1.80627, -11.3852", \
            "22.2974, 20.1595, 17.462, 13.1828, 8.13328, 1.56826, -7.51682", \
            "28.752, 27.0611, 23.8698, 19.1087, 13.1167, 5.62528, -3.89782", \
            "36.7055, 34.9448, 31.2225, 25.9488, 19.4679, 11.0417, 0.140656" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.1349, 1.61993, -1.47493, -8.16775, -18.6794, -32.9554, -53.2308", \
            "4.32917, 2.81993, -0.264861, -6.94014, -16.946, -31.167, -51.3423", \
            "7.47821, 5.97525, 2.42692, -3.75323, -13.724, -28.3583, -48.4236", \
            "13.4601, 11.9633, 8.42755, 2.27033, -8.13518, -22.6993, -43.1163", \
            "23.9784, 22.486, 18.9626, 12.3556, 1.99586, -13.4377, -34.6643", \
            "40.9411, 39.4471, 35.9325, 28.8752, 18.5658, 2.74892, -20.2166", \
            "68.0594, 66.0732, 62.5553, 55.9906, 45.2558, 29.0645, 5.33234" \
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
            "-3.02936, -1.5907, 0.41814, 3.53398, 8.34165, 14.5663, 23.0554", \
            "-4.63904, -3.20387, -0.724724, 2.38451, 6.70742, 13.3919, 21.8565", \
            "-6.54386, -5.11415, -2.64199, 0.457867, 5.24256, 11.4325, 19.8669", \
            "-9.0771, -7.65632, -5.19506, -2.10918, 2.65676, 8.82029, 17.6906", \
            "-12.4462, -10.5655, -8.12203, -4.583, -0.320011, 6.281, 14.6235", \
            "-16.1384, -14.2842, -11.8709, -7.89244, -3.19811, 3.34701, 12.0895", \
            "-19.6346, -17.8285, -15.4683, -11.5502, -6.45197, 0.00591478, 9.11153" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.1502, 13.6796, 16.7611, 22.9376, 31.9658, 44.7784, 63.7082", \
            "9.88759, 11.3993, 14.4639, 20.6345, 29.6918, 43.0973, 62.3489", \
            "6.19111, 7.6733, 11.1777, 17.3146, 26.36, 39.8237, 59.3111", \
            "1.66974, 3.10809, 6.07851, 12.6198, 21.5979, 35.5129, 55.1167", \
            "-5.24946, -3.87045, -0.987705, 5.43567, 15.2226, 29.0028, 48.5592", \
            "-16.6787, -15.8464, -13.0823, -6.35932, 4.14168, 18.5896, 39.3015", \
            "-34.8242, -34.0619, -31.4412, -25.9056, -15.2803, 0.595874, 22.1681" \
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
            "56.0611, 61.708, 71.0038, 86.6449, 114.848, 170.493, 285.846", \
            "57.7748, 63.4268, 72.7295, 88.3905, 116.594, 172.321, 287.164", \
            "61.2429, 66.8908, 76.1962, 91.8584, 120.101, 175.919, 291.045", \
            "67.7254, 73.3608, 82.6643, 98.3618, 126.602, 182.523, 298", \
            "77.7007, 83.3198, 92.5985, 108.265, 136.593, 192.585, 308.443", \
            "91.6962, 97.2583, 106.512, 122.118, 150.452, 206.504, 322.637", \
            "110.813, 116.309, 125.469, 141.068, 169.343, 225.327, 341.503" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.0139, 29.1888, 44.0415, 71.9124, 128.096, 244.191, 483.82", \
            "21.0966, 29.3306, 44.0644, 71.9084, 128.595, 245.137, 485.714", \
            "21.1596, 29.4297, 44.3656, 72.4899, 129.033, 246.023, 487.397", \
            "21.239, 29.3816, 44.425, 72.6197, 129.337, 246.663, 488.712", \
            "21.2982, 29.509, 44.4741, 72.7777, 129.552, 246.963, 489.267", \
            "21.2801, 29.4185, 44.3621, 72.6235, 129.169, 246.415, 488.228", \
            "21.0505, 29.2463, 44.1294, 71.6079, 128.145, 244.385, 484.14" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.4488, 53.8527, 62.4088, 75.1592, 96.4748, 135.967, 213.646", \
            "50.0425, 55.4513, 64.0158, 76.8034, 98.1413, 137.738, 215.587", \
            "53.2436, 58.6373, 67.2167, 80.0374, 101.44, 141.123, 219.179", \
            "59.2199, 64.6645, 73.2393, 86.1255, 107.546, 147.415, 225.778", \
            "68.7241, 74.1403, 82.7401, 95.693, 117.237, 157.3, 236.154", \
            "82.5391, 87.9762, 96.6439, 109.689, 131.481, 171.896, 251.595", \
            "102.878, 108.334, 117.115, 130.361, 152.577, 193.734, 274.93" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.4942, 25.8972, 36.239, 55.2749, 92.716, 169.642, 326.703", \
            "19.4939, 25.9125, 36.2911, 55.3949, 93.11, 169.973, 327.289", \
            "19.5303, 25.9547, 36.366, 55.4317, 93.1732, 170.261, 327.892", \
            "19.5766, 26.0446, 36.4326, 55.3917, 93.2605, 170.51, 328.348", \
            "19.6355, 25.9815, 36.4347, 55.5082, 93.2331, 170.637, 328.612", \
            "19.6831, 26.1112, 36.522, 55.6136, 93.1956, 170.588, 328.605", \
            "19.6935, 26.0497, 36.579, 55.659, 92.9573, 170.15, 327.698" \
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
