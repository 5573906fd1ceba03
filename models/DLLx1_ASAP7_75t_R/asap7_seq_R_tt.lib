library (asap7_seq_R_tt) {
  /* Written by wearsheet for run release-DLLx1_ASAP7_75t_R-a0bb12a. The tables come from wearsheet's own ngspice runs. */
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

  cell (DLLx1_ASAP7_75t_R) {
    area : 0.2187;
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
      capacitance : 0.470725;
      rise_capacitance : 0.470725;
      fall_capacitance : 0.470179;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.541548;
      rise_capacitance : 0.541548;
      fall_capacitance : 0.539728;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.332, 13.907, 12.482, 11.532, 11.057, 12.482, 19.607", \
            "16.332, 15.382, 13.482, 12.532, 12.057, 13.482, 20.132", \
            "18.757, 17.332, 15.907, 14.482, 14.007, 14.957, 20.657", \
            "22.607, 21.182, 19.757, 17.857, 16.907, 16.907, 20.232", \
            "29.307, 28.357, 26.457, 24.082, 21.707, 20.282, 20.757", \
            "39.332, 37.907, 35.532, 33.157, 29.832, 26.507, 24.607", \
            "52.207, 50.782, 48.882, 45.557, 41.757, 37.007, 32.732" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.47266, 7.57266, 4.72266, -0.977344, -9.52734, -20.4523, -34.2273", \
            "10.4727, 9.04766, 5.72266, 0.0226563, -8.52734, -19.4523, -33.2273", \
            "12.4227, 10.9977, 7.67266, 1.97266, -6.10234, -17.5023, -31.2773", \
            "16.7477, 14.8477, 11.9977, 6.29766, -2.25234, -13.1773, -27.9023", \
            "24.8727, 22.9727, 19.6477, 13.9477, 5.39766, -6.47734, -21.6773", \
            "36.3227, 34.8977, 31.5727, 25.3977, 16.8477, 4.49766, -12.1273", \
            "52.0477, 50.6227, 47.2977, 41.1227, 32.5727, 19.7477, 2.64766" \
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
            "-8.10547, -7.15547, -6.20547, -4.78047, -2.40547, 0.919531, 5.66953", \
            "-9.60547, -8.65547, -7.23047, -5.80547, -3.43047, -0.105469, 4.16953", \
            "-11.5805, -10.6305, -9.68047, -7.78047, -5.40547, -2.08047, 2.19453", \
            "-15.4555, -14.5055, -13.0805, -11.1805, -8.80547, -5.48047, -0.730469", \
            "-21.2305, -20.2805, -18.3805, -16.0055, -13.1555, -9.35547, -5.08047", \
            "-29.8555, -28.4305, -26.5305, -23.6805, -20.3555, -15.6055, -10.8555", \
            "-41.3305, -39.9055, -37.5305, -34.2055, -30.4055, -25.1805, -19.4805" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.78125, 0.64375, 3.49375, 8.71875, 16.3188, 26.7688, 40.0688", \
            "-2.03125, -0.60625, 2.24375, 7.46875, 15.0688, 25.5188, 38.8188", \
            "-4.23125, -2.80625, 0.04375, 5.26875, 12.8688, 23.3187, 37.0938", \
            "-8.33125, -6.90625, -4.05625, 1.16875, 8.76875, 19.6937, 33.9438", \
            "-15.7563, -14.3313, -11.0063, -5.78125, 2.29375, 13.6937, 28.4187", \
            "-26.0313, -24.6063, -21.2813, -15.5813, -7.50625, 3.89375, 20.0437", \
            "-40.1063, -38.6813, -35.8313, -30.1313, -21.5813, -9.70625, 6.91875" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.4184, 33.242, 39.9535, 52.1427, 75.6843, 122.371, 215.789", \
            "30.902, 34.7286, 41.4444, 53.623, 77.0962, 123.881, 217.294", \
            "33.9982, 37.8255, 44.5424, 56.7271, 80.2739, 126.984, 220.391", \
            "39.8912, 43.7098, 50.433, 62.5842, 86.1557, 132.879, 226.262", \
            "49.0977, 52.9235, 59.6768, 71.8751, 95.3786, 142.152, 235.557", \
            "61.9299, 65.8295, 72.6372, 84.8835, 108.411, 155.222, 248.614", \
            "79.4733, 83.4732, 90.3645, 102.692, 126.278, 173.075, 266.491" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6745, 19.0228, 31.6428, 56.7013, 106.894, 208.39, 412.911", \
            "12.6758, 19.0538, 31.3294, 56.6759, 106.898, 208.471, 412.983", \
            "12.6727, 19.1143, 31.3479, 56.7057, 106.638, 208.482, 412.985", \
            "12.7098, 19.1286, 31.3604, 56.3143, 106.913, 208.438, 412.949", \
            "12.8678, 19.1971, 31.8038, 56.7439, 106.898, 208.484, 412.902", \
            "13.3567, 19.682, 32.0902, 56.7646, 106.847, 208.574, 412.998", \
            "14.2342, 20.4299, 32.3472, 57.3869, 107.205, 208.568, 412.944" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "43.7799, 47.4466, 53.5206, 64.1625, 84.1072, 123.493, 201.893", \
            "45.248, 48.9048, 54.9826, 65.6077, 85.6025, 124.957, 203.37", \
            "48.3317, 51.9848, 58.0638, 68.6822, 88.7062, 128.034, 206.475", \
            "54.1622, 57.8276, 63.9115, 74.5543, 94.4875, 133.89, 212.353", \
            "62.9795, 66.6363, 72.6955, 83.351, 103.34, 142.693, 221.202", \
            "75.1127, 78.781, 84.8725, 95.5064, 115.461, 154.847, 233.378", \
            "91.4388, 95.1147, 101.203, 111.841, 131.833, 171.18, 249.73" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9105, 16.9459, 26.4765, 45.4513, 84.1501, 162.886, 321.283", \
            "11.9469, 16.9303, 26.5326, 45.4799, 84.302, 162.886, 321.319", \
            "11.9246, 16.911, 26.4887, 45.461, 84.4761, 162.885, 321.281", \
            "11.9108, 16.9475, 26.5077, 45.5956, 84.1941, 162.87, 321.294", \
            "11.9248, 16.9126, 26.4779, 45.4612, 84.2974, 162.888, 321.353", \
            "11.9239, 16.9264, 26.4979, 45.5297, 84.2197, 162.769, 321.289", \
            "11.8499, 16.9557, 26.4954, 45.5001, 84.2861, 162.869, 321.334" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.4422, 26.2251, 32.8943, 45.0583, 68.6256, 115.333, 208.726", \
            "23.7138, 27.497, 34.1707, 46.3289, 69.8177, 116.576, 209.987", \
            "25.903, 29.681, 36.3568, 48.5247, 72.0476, 118.809, 212.215", \
            "29.9922, 33.773, 40.4573, 52.613, 76.2001, 122.938, 216.327", \
            "36.6981, 40.6159, 47.4176, 59.7062, 83.224, 130.034, 223.445", \
            "46.5628, 50.7032, 57.7069, 70.0809, 93.729, 140.579, 234.017", \
            "59.7819, 64.4706, 71.9038, 84.4831, 108.193, 155.117, 248.644" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.728, 19.0292, 31.5714, 56.5849, 106.653, 208.47, 412.908", \
            "12.7314, 19.0739, 31.5193, 56.4508, 106.802, 208.383, 412.944", \
            "12.8015, 19.0664, 31.539, 56.5622, 106.739, 208.499, 412.975", \
            "12.9078, 19.218, 31.6224, 56.528, 106.782, 208.49, 412.943", \
            "13.7713, 19.8366, 32.1799, 57.0835, 107.057, 208.519, 412.922", \
            "15.3534, 21.3051, 33.228, 57.3831, 107.509, 208.708, 413.076", \
            "18.5946, 24.428, 35.8967, 59.2851, 108.411, 209.151, 413.374" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.7919, 29.4875, 35.6518, 46.2621, 66.2066, 104.866, 179.815", \
            "26.9408, 30.6404, 36.7983, 47.4069, 67.335, 106.094, 181.176", \
            "29.1346, 32.8258, 38.996, 49.5937, 69.5632, 108.403, 183.771", \
            "33.4914, 37.185, 43.3563, 53.9659, 73.949, 112.966, 188.819", \
            "40.9285, 44.7914, 51.1158, 61.8518, 81.8597, 121.053, 197.698", \
            "51.9351, 56.1067, 62.7683, 73.7427, 93.9202, 133.366, 210.985", \
            "67.5979, 72.3229, 79.6097, 90.9999, 111.353, 150.843, 229.307" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.978, 17.0544, 26.5404, 45.5179, 84.3873, 162.901, 321.292", \
            "11.9609, 17.0471, 26.6082, 45.5061, 84.3065, 162.883, 321.321", \
            "11.8936, 17.0211, 26.5287, 45.4857, 84.2499, 162.891, 321.392", \
            "12.0361, 17.1369, 26.564, 45.531, 84.2348, 162.884, 321.394", \
            "13.0565, 17.9872, 27.3465, 46.0588, 84.5791, 162.933, 321.416", \
            "14.7836, 19.827, 28.9786, 47.2471, 85.2533, 163.375, 321.517", \
            "17.7554, 23.0135, 31.8682, 49.4771, 86.945, 164.159, 321.892" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "D";
    }
  }
}
