/* Copy of the library models/DHLx1_ASAP7_75t_R/asap7_seq_R_tt.lib of run release-DHLx1_ASAP7_75t_R-b9f77f6, kept for tests/test_specify_check.py so that its cases stay those of this library when the cell is released again */
library (asap7_seq_R_tt) {
  /* Written by wearsheet for run release-DHLx1_ASAP7_75t_R-b9f77f6. The tables come from wearsheet's own ngspice runs. */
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

  cell (DHLx1_ASAP7_75t_R) {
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
      capacitance : 0.469077;
      rise_capacitance : 0.468704;
      fall_capacitance : 0.469077;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.535296;
      rise_capacitance : 0.535296;
      fall_capacitance : 0.533647;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.63672, 1.68672, -1.16328, -7.33828, -16.8383, -30.1383, -46.7633", \
            "4.13672, 2.71172, -0.138281, -5.83828, -15.8133, -28.6383, -45.7383", \
            "6.11172, 4.68672, 1.83672, -3.86328, -13.3633, -26.6633, -43.7633", \
            "10.9367, 9.51172, 6.18672, 0.0117188, -9.96328, -23.2633, -40.8383", \
            "19.0867, 17.1867, 13.8617, 7.68672, -2.76328, -17.4883, -36.0133", \
            "30.0867, 28.6617, 25.3367, 18.6867, 8.23672, -6.96328, -27.3883", \
            "44.4117, 42.9867, 39.6617, 33.4867, 23.0367, 7.83672, -13.0633" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.7969, 15.3719, 13.9469, 12.9969, 12.5219, 14.8969, 22.0219", \
            "17.7969, 16.8469, 15.4219, 13.9969, 13.5219, 15.8969, 22.5469", \
            "20.2219, 18.7969, 17.3719, 15.9469, 15.4719, 16.8969, 22.5969", \
            "24.5469, 23.1219, 21.6969, 19.7969, 18.3719, 18.3719, 22.1719", \
            "31.7219, 30.2969, 28.3969, 26.0219, 23.1719, 21.7469, 21.7469", \
            "41.7469, 40.3219, 37.9469, 35.0969, 31.7719, 27.9719, 25.1219", \
            "56.0469, 54.1469, 51.7719, 48.4469, 44.6469, 39.4219, 33.7219" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.14844, 3.57344, 6.89844, 12.5984, 22.0984, 34.4484, 51.0734", \
            "1.14844, 2.57344, 5.42344, 11.5984, 20.6234, 32.9734, 49.5984", \
            "-0.801563, 0.623437, 3.47344, 9.17344, 18.6734, 31.0234, 48.1234", \
            "-5.12656, -3.70156, -0.851563, 5.32344, 14.8234, 28.1234, 45.2234", \
            "-12.3016, -10.8766, -7.55156, -1.37656, 9.07344, 22.8484, 40.8984", \
            "-22.3266, -20.9016, -17.5766, -10.9266, -0.951563, 13.7734, 33.2484", \
            "-35.6766, -34.2516, -30.9266, -24.7516, -14.3016, 0.423437, 20.8484" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-10.0586, -9.10859, -7.68359, -5.78359, -2.93359, 1.81641, 8.46641", \
            "-11.0586, -10.1086, -9.15859, -6.78359, -3.93359, 0.341406, 6.99141", \
            "-13.4836, -12.5336, -11.1086, -9.20859, -5.88359, -1.60859, 5.04141", \
            "-17.8086, -16.3836, -14.9586, -12.5836, -9.25859, -4.98359, 1.66641", \
            "-24.0336, -22.6086, -20.7086, -17.8586, -14.5336, -9.78359, -3.60859", \
            "-33.1086, -31.6836, -29.7836, -26.4586, -22.1836, -16.4836, -9.35859", \
            "-45.9836, -44.5586, -42.1836, -38.3836, -33.1586, -27.4586, -19.3836" \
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
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.9618, 40.711, 47.3385, 59.5069, 83.0657, 129.826, 223.233", \
            "38.4156, 42.1766, 48.8089, 60.9685, 84.4939, 131.278, 224.7", \
            "41.4512, 45.179, 51.8218, 63.9527, 87.5162, 134.305, 227.699", \
            "47.0992, 50.8444, 57.4874, 69.6312, 93.2285, 139.926, 233.36", \
            "55.4438, 59.2216, 65.8599, 78.0082, 101.561, 148.338, 241.745", \
            "67.2161, 70.9791, 77.6592, 89.8007, 113.286, 160.077, 253.51", \
            "83.0877, 86.8549, 93.524, 105.672, 129.191, 175.947, 269.382" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.5911, 19.0101, 31.5595, 56.6582, 106.809, 208.489, 412.945", \
            "12.648, 19.0098, 31.531, 56.5677, 106.835, 208.421, 412.918", \
            "12.5986, 18.9441, 31.5551, 56.0337, 106.755, 208.475, 412.927", \
            "12.6412, 19.0024, 31.3585, 56.5008, 106.559, 208.365, 412.919", \
            "12.6122, 18.9162, 31.5544, 56.3339, 106.81, 208.489, 412.946", \
            "12.596, 18.9454, 31.2638, 56.4793, 106.757, 208.436, 412.958", \
            "12.6137, 18.9067, 31.353, 56.3699, 106.811, 208.478, 412.949" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.4963, 38.2004, 44.3107, 54.9503, 74.9245, 114.28, 192.664", \
            "35.9582, 39.6595, 45.7629, 56.4093, 76.3806, 115.745, 194.141", \
            "38.939, 42.6247, 48.7503, 59.3918, 79.363, 118.737, 197.144", \
            "44.4731, 48.1504, 54.2758, 64.9043, 84.8658, 124.264, 202.703", \
            "53.13, 56.8486, 62.974, 73.6457, 93.6317, 132.999, 211.48", \
            "65.7203, 69.437, 75.5947, 86.2911, 106.268, 145.682, 224.232", \
            "83.5216, 87.3498, 93.59, 104.362, 124.393, 163.763, 242.343" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9829, 16.9945, 26.4944, 45.4842, 84.2554, 162.891, 321.327", \
            "11.9043, 16.9724, 26.4911, 45.4864, 84.1072, 162.892, 321.386", \
            "11.9338, 16.9768, 26.4969, 45.4855, 84.2937, 162.808, 321.293", \
            "12.0066, 16.9802, 26.5422, 45.4605, 84.1802, 162.892, 321.311", \
            "12.1186, 17.1333, 26.5998, 45.5482, 84.2901, 162.892, 321.298", \
            "12.3751, 17.3402, 26.8439, 45.6849, 84.2004, 162.779, 321.413", \
            "13.2098, 18.1086, 27.3739, 45.9856, 84.5985, 162.988, 321.329" \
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
            "22.3577, 26.1379, 32.8026, 44.937, 68.4528, 115.231, 208.621", \
            "23.6061, 27.391, 34.0645, 46.2194, 69.7699, 116.48, 209.883", \
            "25.7901, 29.5653, 36.23, 48.4046, 71.8995, 118.666, 212.084", \
            "29.892, 33.6745, 40.3581, 52.5253, 76.1001, 122.814, 216.23", \
            "36.6135, 40.5307, 47.3328, 59.6046, 83.1151, 129.938, 223.348", \
            "46.4702, 50.6143, 57.6131, 69.9828, 93.6373, 140.5, 233.913", \
            "59.6639, 64.3597, 71.7943, 84.376, 108.069, 154.998, 248.521" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6883, 19.0552, 31.5564, 56.2872, 106.762, 208.437, 412.872", \
            "12.7268, 19.0648, 31.1958, 56.5692, 106.747, 208.473, 412.955", \
            "12.734, 19.0603, 31.5625, 56.5771, 106.744, 208.436, 412.954", \
            "12.8417, 19.1986, 31.538, 56.677, 106.623, 208.457, 412.957", \
            "13.725, 19.7952, 32.1402, 56.8028, 107.01, 208.491, 412.894", \
            "15.3269, 21.348, 33.0557, 57.3383, 107.408, 208.788, 413.034", \
            "18.5603, 24.3383, 35.8657, 59.2182, 108.369, 209.108, 413.335" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.7043, 29.401, 35.5674, 46.1708, 66.1223, 104.791, 179.744", \
            "26.8665, 30.5684, 36.7372, 47.3323, 67.3185, 106.036, 181.124", \
            "29.0735, 32.773, 38.932, 49.5402, 69.5359, 108.362, 183.728", \
            "33.4172, 37.1108, 43.2834, 53.9064, 73.8518, 112.915, 188.755", \
            "40.8465, 44.7044, 51.0335, 61.7646, 81.7554, 120.989, 197.632", \
            "51.8386, 56.0149, 62.6719, 73.6669, 93.8154, 133.256, 210.893", \
            "67.4764, 72.2003, 79.4978, 90.8853, 111.241, 150.734, 229.194" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9464, 17.0191, 26.5611, 45.4904, 84.3212, 162.662, 321.308", \
            "11.9423, 17.0083, 26.5484, 45.4627, 84.3444, 162.889, 321.343", \
            "11.8766, 17.0051, 26.4987, 45.4805, 84.4202, 162.884, 321.408", \
            "11.9687, 17.0988, 26.5875, 45.504, 84.2516, 162.875, 321.405", \
            "12.9236, 17.9048, 27.2595, 45.9809, 84.526, 162.939, 321.326", \
            "14.7467, 19.8091, 28.9473, 47.2459, 85.3415, 163.304, 321.574", \
            "17.6831, 22.9598, 31.8238, 49.4474, 86.7989, 164.125, 321.929" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}
