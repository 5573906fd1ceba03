/* Copy of the library models/asap7_seq_R_tt.lib of run ci-9f9fffc, kept for tests/test_specify_check.py so that its cases stay those of this library when the cell is released again */
library (asap7_seq_R_tt) {
  /* Written by wearsheet for run ci-9f9fffc. The tables come from wearsheet's own ngspice runs. */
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
      capacitance : 0.471038;
      rise_capacitance : 0.471038;
      fall_capacitance : 0.46959;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.544165;
      rise_capacitance : 0.543457;
      fall_capacitance : 0.544165;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.96094, 8.49609, 6.54297, 3.61328, 0.195312, -5.17578, -12.0117", \
            "11.4609, 9.99609, 8.04297, 5.11328, 1.19531, -3.67578, -10.5117", \
            "13.4609, 11.9961, 10.043, 7.11328, 3.19531, -1.92578, -8.51172", \
            "17.4609, 15.9961, 13.293, 10.3633, 6.69531, 1.32422, -5.51172", \
            "22.7109, 21.2461, 18.543, 15.1133, 10.6953, 5.57422, -1.01172", \
            "30.7109, 29.2461, 26.293, 21.8633, 17.1953, 11.0742, 3.73828", \
            "41.7109, 39.7461, 36.543, 31.8633, 25.6953, 19.0742, 10.7383" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.66016, 0.195312, -2.73438, -9.08203, -18.3594, -30.5664, -47.168", \
            "2.66016, 1.19531, -1.73438, -7.58203, -16.8594, -29.5664, -45.668", \
            "5.16016, 3.44531, 0.765625, -5.58203, -14.3594, -27.0664, -43.918", \
            "9.16016, 7.94531, 4.76562, -1.08203, -10.3594, -23.5664, -40.418", \
            "16.4102, 14.9453, 11.7656, 5.91797, -3.85938, -17.5664, -35.918", \
            "26.9102, 25.4453, 22.2656, 15.918, 6.14062, -8.06641, -27.918", \
            "41.9102, 39.9453, 36.5156, 30.168, 20.1406, 5.93359, -15.168" \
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
            "-3.71094, -2.73438, -1.26953, 1.17188, 4.58984, 9.47266, 15.8203", \
            "-5.21094, -4.23438, -2.26953, 0.171875, 3.58984, 8.47266, 14.8203", \
            "-7.21094, -6.23438, -4.26953, -2.07813, 1.58984, 6.47266, 12.8203", \
            "-10.2109, -9.23438, -7.26953, -4.57813, -1.41016, 3.47266, 10.3203", \
            "-14.2109, -13.2344, -11.2695, -8.57813, -4.91016, -0.0273438, 6.32031", \
            "-20.2109, -18.7344, -16.7695, -13.5781, -9.41016, -4.52734, 1.82031", \
            "-27.7109, -26.7344, -24.2695, -21.0781, -16.9102, -11.7773, -4.67969" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.4258, 12.8906, 15.8203, 21.1914, 29.4922, 40.7227, 55.3711", \
            "9.92578, 11.3906, 14.3203, 19.6914, 27.9922, 39.2227, 54.3711", \
            "7.42578, 8.89062, 11.8203, 17.6914, 25.9922, 37.4727, 52.6211", \
            "4.92578, 6.39062, 9.32031, 15.1914, 23.9922, 35.2227, 50.3711", \
            "1.42578, 2.89062, 5.82031, 12.1914, 20.7422, 32.7227, 48.3711", \
            "-3.82422, -2.60938, 0.320312, 6.69141, 16.7422, 29.7227, 45.8711", \
            "-10.8242, -9.60938, -7.17969, -1.55859, 8.74219, 23.7227, 41.8711" \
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
            "48.9287, 53.9972, 62.2273, 75.9134, 100.234, 147.134, 239.899", \
            "50.3811, 55.4501, 63.69, 77.395, 101.721, 148.602, 241.426", \
            "53.3825, 58.4533, 66.6862, 80.3603, 104.698, 151.602, 244.545", \
            "59.0008, 64.0936, 72.3343, 85.9998, 110.314, 157.255, 250.33", \
            "67.7543, 72.8256, 81.0636, 94.7456, 119.058, 166.004, 259.231", \
            "80.0911, 85.1746, 93.4013, 107.087, 131.374, 178.331, 271.622", \
            "97.2471, 102.327, 110.562, 124.275, 148.544, 195.501, 288.839" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.5298, 25.5839, 38.5858, 62.8013, 111.329, 210.797, 413.124", \
            "18.5254, 25.6687, 38.4611, 62.7265, 111.316, 210.797, 413.129", \
            "18.5101, 25.6842, 38.4712, 62.7807, 111.328, 210.797, 413.102", \
            "18.5394, 25.6513, 38.1792, 62.8017, 111.257, 210.746, 413.103", \
            "18.5112, 25.7883, 38.2826, 62.8262, 111.315, 210.789, 413.12", \
            "18.5833, 25.6204, 38.5118, 62.7383, 111.289, 210.745, 413.109", \
            "18.5434, 25.691, 38.6445, 62.4817, 111.187, 210.815, 413.098" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1799, 53.7106, 62.4311, 75.4086, 97.0711, 137.135, 215.901", \
            "49.6487, 55.19, 63.9003, 76.883, 98.5411, 138.606, 217.37", \
            "52.6866, 58.1964, 66.9104, 79.911, 101.52, 141.597, 220.392", \
            "58.3685, 63.9112, 72.6062, 85.6299, 107.227, 147.342, 226.11", \
            "67.3332, 72.855, 81.5413, 94.5617, 116.186, 156.293, 235.057", \
            "80.0296, 85.5507, 94.2504, 107.257, 128.958, 168.983, 247.789", \
            "97.8764, 103.372, 112.052, 125.074, 146.752, 186.823, 265.617" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.8054, 26.2557, 36.5124, 55.4484, 92.4787, 169.056, 326.414", \
            "19.8289, 26.2828, 36.4663, 55.2781, 92.467, 169.024, 326.459", \
            "19.8277, 26.2352, 36.525, 55.3073, 92.6538, 168.939, 326.455", \
            "19.8559, 26.1826, 36.5117, 55.2684, 92.6402, 169.121, 326.434", \
            "19.9611, 26.1777, 36.5864, 55.3262, 92.588, 169.061, 326.448", \
            "19.9485, 26.3017, 36.6032, 55.5929, 92.5199, 169.099, 326.496", \
            "20.0106, 26.4444, 36.6655, 55.6232, 92.633, 169.091, 326.399" \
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
