/* Copy of the library models/asap7_seq_R_tt_rd_worst_1e8.lib of run dev20c, kept for tests/test_specify_check.py so that its cases stay those of this library when the cell is released again */
library (asap7_seq_R_tt_rd_worst_1e8) {
  /* Written by wearsheet for run dev20c. */
  /* Aged from tt by the reaction-diffusion model of bti.toml, workload worst of workloads.toml (idle off), lifetime 1e+08 s. The card's parameters are assumptions, not fitted to silicon. The tables are predicted by the regression of run dev20c from the fresh tables at tt and 135 training samples, with no simulation of this corner. The pin capacitances are the fresh ones. */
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
            "9.68121, 8.01873, 5.78834, 2.44317, -2.15188, -8.72963, -17.7884", \
            "11.3124, 9.65272, 6.95105, 3.60848, -0.990351, -7.11549, -16.2422", \
            "13.3174, 11.6603, 9.43931, 6.10416, 1.51053, -5.09717, -14.2686", \
            "17.0327, 15.3751, 12.6844, 8.88548, 4.30672, -1.8156, -11.4771", \
            "22.2867, 20.143, 17.4511, 13.1879, 8.15662, 1.58904, -7.5767", \
            "28.7439, 27.0369, 23.8476, 19.1071, 13.1471, 5.6746, -3.90666", \
            "36.6934, 34.8857, 31.1449, 25.8846, 19.4451, 11.0651, 0.148928" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.1636, 1.68376, -1.37807, -8.04312, -18.539, -32.825, -53.165", \
            "4.33315, 2.85783, -0.195303, -6.84471, -16.838, -31.0754, -51.3286", \
            "7.46216, 5.99075, 2.47167, -3.68535, -13.6474, -28.3046, -48.4605", \
            "13.4323, 11.9622, 8.45091, 2.312, -8.09023, -22.6849, -43.2056", \
            "23.9541, 22.478, 18.9692, 12.3709, 2.00489, -13.4702, -34.8158", \
            "40.9484, 39.4491, 35.9285, 28.8603, 18.5254, 2.64772, -20.4587", \
            "68.1515, 66.1156, 62.5486, 55.9315, 45.1318, 28.8416, 4.93" \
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
            "-2.94631, -1.51009, 0.493332, 3.59867, 8.38689, 14.5759, 22.9997", \
            "-4.6176, -3.18441, -0.709098, 2.39341, 6.70493, 13.3703, 21.8028", \
            "-6.579, -5.15153, -2.68228, 0.414011, 5.19488, 11.3819, 19.8171", \
            "-9.15856, -7.74179, -5.28398, -2.19983, 2.56862, 8.74432, 17.6478", \
            "-12.5533, -10.6815, -8.24496, -4.70871, -0.439558, 6.18631, 14.5921", \
            "-16.2293, -14.3952, -11.9986, -8.02999, -3.3316, 3.24568, 12.0768", \
            "-19.6252, -17.8633, -15.5423, -11.6535, -6.56535, -0.0795072, 9.12942" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.0557, 13.6037, 16.7007, 22.8887, 31.9238, 44.7393, 63.6704", \
            "9.77578, 11.3057, 14.3861, 20.5704, 29.642, 43.0696, 62.3676", \
            "6.06394, 7.56362, 11.083, 17.234, 26.2983, 39.7987, 59.3709", \
            "1.53264, 2.98771, 5.97154, 12.5256, 21.5234, 35.484, 55.2021", \
            "-5.38342, -3.98734, -1.09273, 5.34028, 15.144, 28.9717, 48.6602", \
            "-16.7803, -15.9267, -13.1501, -6.42053, 4.09111, 18.5806, 39.4283", \
            "-34.8306, -34.0328, -31.3912, -25.8476, -15.2178, 0.687611, 22.3838" \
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
