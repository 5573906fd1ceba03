library (asap7_seq_R_tt) {
  /* Written by wearsheet for run dev-1. The tables come from wearsheet's own ngspice runs. */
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
            "22.7109, 21.2461, 18.543, 14.8633, 10.6953, 5.57422, -1.01172", \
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
            "7.42578, 8.89062, 12.3203, 17.6914, 25.9922, 37.4727, 52.6211", \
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
            "48.9379, 53.9976, 62.2416, 75.9227, 100.255, 147.179, 240.496", \
            "50.3899, 55.454, 63.6954, 77.3796, 101.707, 148.637, 241.949", \
            "53.3856, 58.4574, 66.6887, 80.3706, 104.701, 151.633, 244.95", \
            "59.038, 64.0946, 72.3318, 86.0196, 110.332, 157.275, 250.576", \
            "67.7468, 72.8035, 81.0591, 94.742, 119.057, 166.011, 259.303", \
            "80.0856, 85.1591, 93.4011, 107.096, 131.383, 178.32, 271.652", \
            "97.2471, 102.327, 110.562, 124.267, 148.594, 195.501, 288.839" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.5742, 25.613, 38.3308, 62.7289, 111.333, 210.786, 413.115", \
            "18.5206, 25.6596, 38.2593, 62.7374, 111.333, 210.792, 413.117", \
            "18.5131, 25.5736, 38.6309, 62.7097, 111.328, 210.794, 413.117", \
            "18.5034, 25.5893, 38.6296, 62.7353, 111.317, 210.792, 413.081", \
            "18.5841, 25.6968, 38.6075, 62.7946, 111.318, 210.789, 413.077", \
            "18.5837, 25.7049, 38.5114, 62.7876, 111.244, 210.753, 413.091", \
            "18.5434, 25.6905, 38.6445, 62.8041, 111.293, 210.815, 413.098" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1913, 53.7108, 62.4316, 75.4092, 97.0616, 137.135, 215.904", \
            "49.6507, 55.1834, 63.891, 76.8847, 98.5408, 138.612, 217.378", \
            "52.6843, 58.2066, 66.9127, 79.9076, 101.538, 141.628, 220.383", \
            "58.4054, 63.9264, 72.6261, 85.6446, 107.239, 147.359, 226.12", \
            "67.3319, 72.8558, 81.5565, 94.565, 116.184, 156.283, 235.07", \
            "80.0296, 85.536, 94.237, 107.257, 128.958, 168.983, 247.789", \
            "97.8764, 103.362, 112.043, 125.073, 146.752, 186.823, 265.617" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.7638, 26.2638, 36.5114, 55.4278, 92.5795, 169.058, 326.406", \
            "19.8249, 26.2007, 36.4513, 55.2762, 92.494, 169.101, 326.388", \
            "19.7723, 26.2853, 36.5482, 55.4931, 92.7901, 169.046, 326.457", \
            "19.8643, 26.252, 36.5774, 55.2695, 92.7212, 169.097, 326.45", \
            "19.8871, 26.3664, 36.6273, 55.3222, 92.6452, 169.075, 326.37", \
            "19.9485, 26.3092, 36.5971, 55.5931, 92.52, 169.099, 326.496", \
            "20.0106, 26.3142, 36.6371, 55.6233, 92.633, 169.091, 326.399" \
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
