library (asap7_seq_R_tt) {
  /* Written by wearsheet for run release-SDFHx1_ASAP7_75t_R-a0bb12a. The tables come from wearsheet's own ngspice runs. */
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

  cell (SDFHx1_ASAP7_75t_R) {
    area : 0.3645;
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
      capacitance : 0.469982;
      rise_capacitance : 0.469982;
      fall_capacitance : 0.469178;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.526002;
      rise_capacitance : 0.52128;
      fall_capacitance : 0.526002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE & !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.168, 20.268, 17.418, 13.618, 9.34297, 4.59297, -1.58203", \
            "23.168, 21.743, 18.418, 14.618, 10.343, 5.59297, -0.582031", \
            "25.118, 23.693, 20.843, 16.568, 12.768, 7.54297, 1.36797", \
            "29.443, 28.018, 24.693, 20.893, 16.618, 11.393, 4.74297", \
            "37.093, 35.668, 32.818, 28.543, 23.318, 17.618, 10.493", \
            "49.018, 47.118, 44.268, 39.518, 33.818, 27.168, 19.093", \
            "65.693, 64.268, 60.943, 56.193, 49.543, 41.943, 32.918" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.4492, 9.02422, 5.69922, -0.00078125, -9.02578, -21.8508, -38.4758", \
            "11.9492, 10.5242, 7.19922, 1.49922, -7.52578, -20.3508, -36.9758", \
            "14.3992, 12.9742, 9.64922, 3.94922, -5.07578, -17.4258, -34.0508", \
            "19.2242, 17.7992, 14.4742, 8.77422, -0.250781, -13.0758, -29.7008", \
            "27.8492, 25.9492, 23.0992, 16.9242, 7.89922, -5.40078, -22.5008", \
            "39.7992, 37.8992, 34.5742, 28.3992, 18.8992, 5.59922, -12.9258", \
            "54.1242, 52.6992, 49.3742, 43.1992, 33.6992, 19.9242, -0.0257812" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE & SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.168, 20.743, 17.418, 13.618, 9.81797, 4.59297, -1.58203", \
            "23.168, 21.743, 18.893, 15.093, 10.818, 6.06797, -0.107031", \
            "25.593, 24.168, 20.843, 17.043, 12.768, 8.01797, 1.84297", \
            "29.918, 28.493, 25.168, 21.368, 17.093, 11.868, 5.69297", \
            "38.043, 36.143, 33.293, 29.018, 23.793, 18.093, 11.443", \
            "49.493, 48.068, 44.743, 39.993, 34.293, 27.643, 20.043", \
            "66.168, 64.743, 61.418, 56.668, 50.018, 42.418, 33.393" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.3086, 14.8836, 11.5586, 4.90859, -4.59141, -18.3664, -35.4664", \
            "17.5586, 16.1336, 12.8086, 6.15859, -3.34141, -16.6414, -34.2164", \
            "20.2336, 18.3336, 15.0086, 8.83359, -1.14141, -14.4414, -31.5414", \
            "24.3336, 22.9086, 19.5836, 12.9336, 3.43359, -9.86641, -27.4414", \
            "32.2336, 30.3336, 27.0086, 20.8336, 10.8586, -2.91641, -20.4914", \
            "43.4586, 42.0336, 38.2336, 32.0586, 22.0836, 7.83359, -11.6414", \
            "58.0086, 56.5836, 53.2586, 46.6086, 36.6336, 21.9086, 1.48359" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.168, 20.743, 17.418, 13.618, 9.81797, 4.59297, -1.58203", \
            "23.168, 21.743, 18.893, 15.093, 10.818, 6.06797, -0.107031", \
            "25.593, 24.168, 20.843, 17.043, 12.768, 8.01797, 1.84297", \
            "29.918, 28.493, 25.168, 21.368, 17.093, 11.868, 5.69297", \
            "38.043, 36.143, 33.293, 29.018, 23.793, 18.093, 11.443", \
            "49.493, 48.068, 44.743, 39.993, 34.293, 27.643, 20.043", \
            "66.168, 64.743, 61.418, 56.668, 50.018, 42.418, 33.393" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.3086, 14.8836, 11.5586, 4.90859, -4.59141, -18.3664, -35.4664", \
            "17.5586, 16.1336, 12.8086, 6.15859, -3.34141, -16.6414, -34.2164", \
            "20.2336, 18.3336, 15.0086, 8.83359, -1.14141, -14.4414, -31.5414", \
            "24.3336, 22.9086, 19.5836, 12.9336, 3.43359, -9.86641, -27.4414", \
            "32.2336, 30.3336, 27.0086, 20.8336, 10.8586, -2.91641, -20.4914", \
            "43.4586, 42.0336, 38.2336, 32.0586, 22.0836, 7.83359, -11.6414", \
            "58.0086, 56.5836, 53.2586, 46.6086, 36.6336, 21.9086, 1.48359" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE & !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-12.5, -11.075, -9.175, -7.275, -4.425, -0.15, 5.55", \
            "-13.5, -12.075, -10.65, -8.275, -5.425, -1.15, 4.55", \
            "-15.45, -14.025, -12.6, -10.225, -7.375, -3.1, 2.6", \
            "-19.775, -18.35, -16.925, -14.075, -11.225, -6.475, -0.775", \
            "-26.95, -25.525, -23.625, -20.775, -16.975, -12.225, -6.525", \
            "-36.975, -36.025, -33.65, -30.325, -26.05, -20.825, -14.175", \
            "-51.75, -50.325, -47.95, -44.625, -39.875, -34.175, -27.05" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.125, 4.55, 7.875, 13.575, 22.125, 33.525, 48.25", \
            "1.625, 3.05, 6.375, 12.075, 20.625, 32.025, 46.75", \
            "-0.35, 1.075, 3.925, 9.625, 17.7, 29.575, 44.3", \
            "-3.75, -2.8, 0.05, 5.75, 13.825, 25.7, 40.425", \
            "-8.575, -7.625, -4.775, 0.45, 9, 20.4, 35.6", \
            "-13.875, -12.925, -10.075, -5.325, 3.225, 14.625, 30.3", \
            "-19.175, -17.75, -15.85, -11.1, -3.5, 8.375, 23.575" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE & SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-12.0117, -11.0617, -9.16172, -7.26172, -3.93672, -0.136719, 5.56328", \
            "-13.5117, -12.0867, -10.6617, -8.28672, -5.43672, -1.16172, 4.53828", \
            "-15.4867, -14.5367, -12.6367, -10.2617, -7.41172, -3.13672, 2.56328", \
            "-19.8367, -18.8867, -16.9867, -14.6117, -11.2867, -7.01172, -0.836719", \
            "-27.0367, -25.6117, -23.7117, -20.8617, -17.5367, -12.7867, -6.61172", \
            "-37.0867, -36.1367, -33.7617, -30.4367, -26.6367, -21.4117, -14.7617", \
            "-51.4117, -50.4617, -48.0867, -44.7617, -40.4867, -34.7867, -27.6617" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.63672, 4.06172, 6.91172, 12.6117, 20.6867, 32.0867, 47.2867", \
            "1.13672, 2.56172, 5.41172, 11.1117, 19.6617, 30.5867, 45.7867", \
            "-0.838281, 0.586719, 3.43672, 8.66172, 17.2117, 28.6117, 43.3367", \
            "-4.23828, -2.81328, 0.0367188, 5.26172, 13.3367, 24.7367, 39.9367", \
            "-8.58828, -7.63828, -4.78828, 0.436719, 8.98672, 20.3867, 35.5867", \
            "-14.3633, -12.9383, -10.5633, -5.33828, 3.21172, 14.6117, 30.2867", \
            "-19.6633, -18.2383, -16.3383, -11.5883, -3.98828, 7.88672, 23.5617" \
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
            "-12.0117, -11.0617, -9.16172, -7.26172, -3.93672, -0.136719, 5.56328", \
            "-13.5, -12.075, -10.65, -8.275, -5.425, -1.15, 4.55", \
            "-15.45, -14.025, -12.6, -10.225, -7.375, -3.1, 2.6", \
            "-19.775, -18.35, -16.925, -14.075, -11.225, -6.475, -0.775", \
            "-26.95, -25.525, -23.625, -20.775, -16.975, -12.225, -6.525", \
            "-36.975, -36.025, -33.65, -30.325, -26.05, -20.825, -14.175", \
            "-51.4117, -50.325, -47.95, -44.625, -39.875, -34.175, -27.05" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.125, 4.55, 7.875, 13.575, 22.125, 33.525, 48.25", \
            "1.625, 3.05, 6.375, 12.075, 20.625, 32.025, 46.75", \
            "-0.35, 1.075, 3.925, 9.625, 17.7, 29.575, 44.3", \
            "-3.75, -2.8, 0.05, 5.75, 13.825, 25.7, 40.425", \
            "-8.575, -7.625, -4.775, 0.45, 9, 20.4, 35.6", \
            "-13.875, -12.925, -10.075, -5.325, 3.225, 14.625, 30.3", \
            "-19.175, -17.75, -15.85, -11.1, -3.5, 8.375, 23.575" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.979288;
      rise_capacitance : 0.979288;
      fall_capacitance : 0.978192;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "D & !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.0039, 27.1039, 23.7789, 17.6039, 7.62891, -6.14609, -23.2461", \
            "30.0039, 28.5789, 25.2539, 19.0789, 9.10391, -4.67109, -22.2461", \
            "33.3789, 31.4789, 28.1539, 21.9789, 12.0039, -1.77109, -19.3461", \
            "39.1289, 37.2289, 33.9039, 27.7289, 17.7539, 4.45391, -13.1211", \
            "48.6789, 46.7789, 43.4539, 37.2789, 27.3039, 13.5289, -3.57109", \
            "62.0289, 60.6039, 57.2789, 50.6289, 40.6539, 27.3539, 9.77891", \
            "80.6039, 79.1789, 75.3789, 69.2039, 59.2289, 45.4539, 27.8789" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.793, 36.368, 33.043, 29.243, 25.443, 20.218, 14.518", \
            "39.293, 37.868, 34.543, 30.743, 26.468, 21.718, 15.543", \
            "42.218, 40.793, 37.468, 33.668, 29.393, 24.643, 18.468", \
            "47.993, 46.568, 43.718, 39.918, 35.643, 30.893, 24.718", \
            "58.518, 56.618, 53.768, 49.968, 45.693, 40.943, 34.293", \
            "72.843, 71.418, 68.093, 64.293, 60.018, 55.268, 49.093", \
            "92.868, 91.443, 88.118, 84.318, 80.043, 74.818, 68.643" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!D & SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.7734, 16.3484, 13.4984, 10.1734, 6.37344, 1.14844, -5.50156", \
            "18.5234, 17.0984, 14.2484, 10.9234, 7.12344, 2.37344, -4.27656", \
            "20.2234, 18.7984, 15.9484, 12.6234, 8.82344, 3.59844, -3.05156", \
            "23.3484, 21.9234, 19.0734, 15.7484, 11.4734, 6.24844, -0.401563", \
            "28.8484, 27.4234, 24.5734, 20.2984, 16.0234, 10.7984, 3.67344", \
            "37.1984, 35.2984, 32.4484, 28.1734, 22.9484, 16.7734, 9.17344", \
            "48.8734, 47.4484, 44.1234, 39.3734, 33.1984, 26.0734, 17.5234" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.9375, 9.5125, 6.1875, -0.4625, -10.4375, -24.2125, -41.3125", \
            "12.1875, 10.7625, 7.4375, 1.2625, -8.7125, -22.4875, -39.5875", \
            "15.3375, 13.4375, 10.1125, 3.9375, -6.0375, -19.8125, -36.9125", \
            "19.9125, 18.0125, 14.6875, 8.5125, -1.4625, -14.7625, -32.8125", \
            "28.2875, 26.8625, 23.5375, 16.8875, 6.9125, -7.3375, -25.8625", \
            "40.4625, 39.0375, 35.2375, 29.0625, 18.6125, 3.8875, -16.0625", \
            "56.4375, 55.0125, 51.2125, 45.0375, 34.5875, 19.8625, -1.5125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.0039, 27.1039, 23.7789, 17.6039, 7.62891, 1.14844, -5.50156", \
            "30.0039, 28.5789, 25.2539, 19.0789, 9.10391, 2.37344, -4.27656", \
            "33.3789, 31.4789, 28.1539, 21.9789, 12.0039, 3.59844, -3.05156", \
            "39.1289, 37.2289, 33.9039, 27.7289, 17.7539, 6.24844, -0.401563", \
            "48.6789, 46.7789, 43.4539, 37.2789, 27.3039, 13.5289, 3.67344", \
            "62.0289, 60.6039, 57.2789, 50.6289, 40.6539, 27.3539, 9.77891", \
            "80.6039, 79.1789, 75.3789, 69.2039, 59.2289, 45.4539, 27.8789" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.793, 36.368, 33.043, 29.243, 25.443, 20.218, 14.518", \
            "39.293, 37.868, 34.543, 30.743, 26.468, 21.718, 15.543", \
            "42.218, 40.793, 37.468, 33.668, 29.393, 24.643, 18.468", \
            "47.993, 46.568, 43.718, 39.918, 35.643, 30.893, 24.718", \
            "58.518, 56.618, 53.768, 49.968, 45.693, 40.943, 34.293", \
            "72.843, 71.418, 68.093, 64.293, 60.018, 55.268, 49.093", \
            "92.868, 91.443, 88.118, 84.318, 80.043, 74.818, 68.643" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "D & !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-9.08203, -7.65703, -4.33203, 1.36797, 9.91797, 21.318, 36.518", \
            "-10.082, -9.13203, -5.80703, -0.107031, 8.44297, 19.843, 35.043", \
            "-13.457, -12.032, -8.70703, -3.00703, 5.54297, 16.943, 32.143", \
            "-19.207, -17.782, -14.932, -9.23203, -0.682031, 11.193, 25.918", \
            "-28.282, -27.332, -24.007, -18.782, -10.232, 1.16797, 16.368", \
            "-41.632, -40.207, -37.357, -31.657, -23.582, -12.182, 3.01797", \
            "-59.257, -57.832, -54.982, -49.757, -41.207, -29.807, -14.607" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-27.6367, -26.6867, -24.7867, -22.8867, -19.5617, -15.2867, -10.0617", \
            "-29.1367, -28.1867, -26.2867, -23.9117, -21.0617, -16.7867, -11.0867", \
            "-32.0617, -31.1117, -29.2117, -26.8367, -23.9867, -19.7117, -14.0117", \
            "-38.3117, -36.8867, -35.4617, -33.0867, -29.7617, -25.9617, -20.2617", \
            "-48.3617, -46.9367, -45.5117, -43.1367, -39.8117, -35.5367, -29.8367", \
            "-62.6867, -61.7367, -59.8367, -57.4617, -54.6117, -50.3367, -44.1617", \
            "-82.7117, -81.2867, -79.3867, -77.4867, -74.1617, -69.8867, -64.1867" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!D & SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-9.08203, -8.13203, -6.23203, -3.85703, -1.00703, 3.74297, 9.44297", \
            "-10.082, -9.13203, -7.23203, -4.85703, -1.53203, 2.74297, 8.91797", \
            "-11.557, -10.607, -8.70703, -6.33203, -3.48203, 1.26797, 7.44297", \
            "-14.457, -13.507, -11.607, -9.23203, -5.90703, -1.15703, 5.01797", \
            "-19.257, -17.832, -15.932, -13.082, -9.75703, -5.00703, 1.16797", \
            "-25.957, -24.532, -22.632, -19.782, -15.507, -10.757, -4.10703", \
            "-35.507, -34.082, -31.707, -28.857, -24.107, -18.882, -11.757" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.03125, 8.45625, 11.3063, 17.4812, 25.5563, 36.9563, 52.1562", \
            "5.03125, 6.45625, 9.78125, 15.4812, 24.0312, 35.4312, 50.6313", \
            "2.55625, 3.98125, 6.83125, 12.5312, 21.0813, 32.4812, 47.6813", \
            "-0.86875, 0.55625, 3.40625, 8.63125, 17.1813, 29.0563, 44.2563", \
            "-5.71875, -4.29375, -1.44375, 3.78125, 12.3313, 24.6813, 39.8813", \
            "-11.5187, -10.5687, -7.71875, -2.49375, 6.53125, 18.8813, 35.0312", \
            "-18.7437, -17.7937, -15.4187, -10.6687, -2.59375, 10.2312, 27.8062" \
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
            "-9.08203, -7.65703, -4.33203, 1.36797, 9.91797, 21.318, 36.518", \
            "-10.082, -9.13203, -5.80703, -0.107031, 8.44297, 19.843, 35.043", \
            "-11.557, -10.607, -8.70703, -3.00703, 5.54297, 16.943, 32.143", \
            "-14.457, -13.507, -11.607, -9.23203, -0.682031, 11.193, 25.918", \
            "-19.257, -17.832, -15.932, -13.082, -9.75703, 1.16797, 16.368", \
            "-25.957, -24.532, -22.632, -19.782, -15.507, -10.757, 3.01797", \
            "-35.507, -34.082, -31.707, -28.857, -24.107, -18.882, -11.757" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.03125, 8.45625, 11.3063, 17.4812, 25.5563, 36.9563, 52.1562", \
            "5.03125, 6.45625, 9.78125, 15.4812, 24.0312, 35.4312, 50.6313", \
            "2.55625, 3.98125, 6.83125, 12.5312, 21.0813, 32.4812, 47.6813", \
            "-0.86875, 0.55625, 3.40625, 8.63125, 17.1813, 29.0563, 44.2563", \
            "-5.71875, -4.29375, -1.44375, 3.78125, 12.3313, 24.6813, 39.8813", \
            "-11.5187, -10.5687, -7.71875, -2.49375, 6.53125, 18.8813, 35.0312", \
            "-18.7437, -17.7937, -15.4187, -10.6687, -2.59375, 10.2312, 27.8062" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.562495;
      rise_capacitance : 0.55786;
      fall_capacitance : 0.562495;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SE & !D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.2852, 15.3852, 13.0102, 9.21016, 4.93516, 0.185156, -6.93984", \
            "18.2852, 16.8602, 14.0102, 10.2102, 6.41016, 0.710156, -5.93984", \
            "20.2352, 18.8102, 15.9602, 12.1602, 7.88516, 2.66016, -4.46484", \
            "24.5602, 22.6602, 19.8102, 16.0102, 11.7352, 6.03516, -1.08984", \
            "31.2602, 29.8352, 26.9852, 22.7102, 17.4852, 11.3102, 3.71016", \
            "41.2852, 39.8602, 36.5352, 31.7852, 26.0852, 18.9602, 10.8852", \
            "55.5852, 54.1602, 50.8352, 45.6102, 38.9602, 31.3602, 21.8602" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.51953, 6.09453, 2.76953, -2.93047, -11.9555, -24.7805, -41.4055", \
            "9.01953, 7.59453, 4.26953, -1.43047, -10.9305, -23.2805, -39.9055", \
            "11.4695, 10.0445, 6.71953, 1.01953, -8.00547, -20.8305, -37.4555", \
            "16.2945, 14.8695, 11.5445, 5.84453, -3.18047, -16.4805, -33.1055", \
            "24.4445, 23.0195, 19.6945, 13.9945, 4.49453, -9.28047, -26.8555", \
            "35.9195, 34.4945, 31.1695, 24.9945, 15.4945, 1.24453, -17.7555", \
            "50.7195, 48.8195, 45.4945, 39.3195, 29.8195, 16.0445, -4.38047" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SE & D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.75, 17.325, 14.475, 10.675, 6.4, 1.65, -5.475", \
            "19.75, 18.325, 15.475, 11.675, 7.875, 2.65, -4", \
            "22.175, 20.275, 17.425, 14.1, 9.825, 4.6, -2.05", \
            "26.025, 24.6, 21.75, 17.95, 13.675, 8.45, 1.325", \
            "33.675, 31.775, 28.925, 24.65, 19.9, 13.725, 6.6", \
            "43.7, 42.275, 39.425, 34.675, 28.975, 21.85, 13.775", \
            "58.475, 57.05, 53.725, 48.5, 42.325, 34.725, 25.225" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.3555, 12.9305, 9.60547, 2.95547, -7.01953, -20.3195, -37.4195", \
            "15.6055, 14.1805, 10.8555, 4.20547, -5.76953, -19.0695, -36.1695", \
            "18.2805, 16.3805, 13.0555, 6.88047, -3.09453, -16.3945, -33.4945", \
            "22.8555, 20.9555, 17.6305, 11.4555, 1.48047, -11.8195, -29.3945", \
            "31.7055, 29.8055, 26.4805, 20.3055, 10.3305, -3.44453, -22.4445", \
            "44.3555, 42.9305, 39.1305, 32.9555, 22.9805, 8.25547, -11.6945", \
            "61.2805, 59.3805, 56.0555, 49.8805, 39.4305, 24.7055, 3.80547" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.75, 17.325, 14.475, 10.675, 6.4, 1.65, -5.475", \
            "19.75, 18.325, 15.475, 11.675, 7.875, 2.65, -4", \
            "22.175, 20.275, 17.425, 14.1, 9.825, 4.6, -2.05", \
            "26.025, 24.6, 21.75, 17.95, 13.675, 8.45, 1.325", \
            "33.675, 31.775, 28.925, 24.65, 19.9, 13.725, 6.6", \
            "43.7, 42.275, 39.425, 34.675, 28.975, 21.85, 13.775", \
            "58.475, 57.05, 53.725, 48.5, 42.325, 34.725, 25.225" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.3555, 12.9305, 9.60547, 2.95547, -7.01953, -20.3195, -37.4195", \
            "15.6055, 14.1805, 10.8555, 4.20547, -5.76953, -19.0695, -36.1695", \
            "18.2805, 16.3805, 13.0555, 6.88047, -3.09453, -16.3945, -33.4945", \
            "22.8555, 20.9555, 17.6305, 11.4555, 1.48047, -11.8195, -29.3945", \
            "31.7055, 29.8055, 26.4805, 20.3055, 10.3305, -3.44453, -22.4445", \
            "44.3555, 42.9305, 39.1305, 32.9555, 22.9805, 8.25547, -11.6945", \
            "61.2805, 59.3805, 56.0555, 49.8805, 39.4305, 24.7055, 3.80547" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "SE & !D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.59375, -7.64375, -5.74375, -3.36875, -0.04375, 4.70625, 10.8812", \
            "-9.59375, -8.64375, -6.74375, -4.36875, -1.04375, 3.70625, 9.88125", \
            "-11.5438, -10.5938, -9.16875, -6.31875, -2.99375, 1.75625, 8.40625", \
            "-15.8688, -14.4438, -12.5438, -9.69375, -6.36875, -1.14375, 5.50625", \
            "-21.6188, -20.1938, -17.8188, -14.9688, -11.1688, -5.94375, 0.70625", \
            "-29.7438, -28.3188, -25.9438, -22.6188, -18.3438, -12.6438, -5.51875", \
            "-41.6688, -40.2438, -37.3938, -34.0688, -29.3188, -23.1438, -15.5438" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.56641, 6.99141, 10.3164, 16.0164, 24.5664, 35.9664, 50.6914", \
            "3.81641, 5.71641, 8.56641, 14.2664, 22.8164, 34.2164, 49.4164", \
            "1.59141, 3.01641, 6.34141, 12.0414, 20.1164, 31.9914, 46.7164", \
            "-1.58359, -0.158594, 2.69141, 8.39141, 16.9414, 28.3414, 43.5414", \
            "-6.18359, -4.75859, -1.90859, 3.79141, 12.3414, 24.2164, 39.8914", \
            "-11.7336, -10.7836, -7.93359, -2.23359, 6.79141, 19.1414, 34.8164", \
            "-18.2336, -16.8086, -14.4336, -9.68359, -1.60859, 11.2164, 28.3164" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "SE & D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-10.0586, -8.63359, -7.20859, -4.35859, -1.50859, 3.24141, 9.41641", \
            "-11.0586, -9.63359, -8.20859, -5.83359, -2.50859, 2.24141, 8.41641", \
            "-13.0086, -12.0586, -10.1586, -7.78359, -4.45859, 0.291406, 6.46641", \
            "-16.8586, -15.9086, -14.0086, -11.6336, -7.83359, -3.08359, 3.09141", \
            "-23.0836, -21.6586, -19.7586, -16.9086, -13.1086, -8.35859, -1.70859", \
            "-31.6836, -30.2586, -28.3586, -25.0336, -20.7586, -15.5336, -8.40859", \
            "-43.6086, -42.1836, -39.8086, -36.4836, -32.2086, -26.5086, -18.9086" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.61328, 5.03828, 8.36328, 14.0633, 22.1383, 33.5383, 48.2633", \
            "2.61328, 4.03828, 6.88828, 12.5883, 21.1383, 32.0633, 47.2633", \
            "0.188281, 1.61328, 4.46328, 10.1633, 18.2383, 29.6383, 44.8383", \
            "-3.18672, -2.23672, 0.613281, 6.31328, 14.8633, 26.2633, 41.4633", \
            "-8.46172, -7.03672, -4.18672, 1.03828, 9.58828, 21.4633, 37.1383", \
            "-14.6867, -13.2617, -10.8867, -5.66172, 2.88828, 15.2383, 31.3883", \
            "-22.3367, -20.9117, -19.0117, -14.2617, -6.66172, 5.68828, 22.7883" \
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
            "-8.59375, -7.64375, -5.74375, -3.36875, -0.04375, 4.70625, 10.8812", \
            "-9.59375, -8.64375, -6.74375, -4.36875, -1.04375, 3.70625, 9.88125", \
            "-11.5438, -10.5938, -9.16875, -6.31875, -2.99375, 1.75625, 8.40625", \
            "-15.8688, -14.4438, -12.5438, -9.69375, -6.36875, -1.14375, 5.50625", \
            "-21.6188, -20.1938, -17.8188, -14.9688, -11.1688, -5.94375, 0.70625", \
            "-29.7438, -28.3188, -25.9438, -22.6188, -18.3438, -12.6438, -5.51875", \
            "-41.6688, -40.2438, -37.3938, -34.0688, -29.3188, -23.1438, -15.5438" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.56641, 6.99141, 10.3164, 16.0164, 24.5664, 35.9664, 50.6914", \
            "3.81641, 5.71641, 8.56641, 14.2664, 22.8164, 34.2164, 49.4164", \
            "1.59141, 3.01641, 6.34141, 12.0414, 20.1164, 31.9914, 46.7164", \
            "-1.58359, -0.158594, 2.69141, 8.39141, 16.9414, 28.3414, 43.5414", \
            "-6.18359, -4.75859, -1.90859, 3.79141, 12.3414, 24.2164, 39.8914", \
            "-11.7336, -10.7836, -7.93359, -2.23359, 6.79141, 19.1414, 34.8164", \
            "-18.2336, -16.8086, -14.4336, -9.68359, -1.60859, 11.2164, 28.3164" \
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
            "50.5393, 55.652, 63.913, 77.6513, 102.025, 148.971, 242.285", \
            "51.9909, 57.1083, 65.3675, 79.1071, 103.498, 150.436, 243.751", \
            "54.9805, 60.0945, 68.3591, 82.0977, 106.498, 153.421, 246.698", \
            "60.6807, 65.786, 74.0657, 87.7959, 112.168, 159.122, 252.427", \
            "69.6072, 74.7104, 82.971, 96.7291, 121.084, 168.041, 261.372", \
            "82.2346, 87.3245, 95.5956, 109.328, 133.726, 180.663, 273.999", \
            "99.7823, 104.898, 113.168, 126.914, 151.303, 198.209, 291.565" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.7939, 25.8859, 38.7863, 62.7136, 111.438, 210.928, 413.218", \
            "18.8145, 25.8542, 38.7209, 62.7436, 111.353, 210.941, 413.148", \
            "18.7947, 26.0146, 38.7769, 62.8143, 111.383, 210.939, 413.178", \
            "18.8055, 25.959, 38.7319, 62.6942, 111.48, 210.923, 413.219", \
            "18.7951, 25.9691, 38.6276, 62.7558, 111.278, 210.933, 413.215", \
            "18.8253, 25.8211, 38.5627, 62.4759, 111.307, 210.922, 413.218", \
            "18.8427, 26.0584, 38.8295, 62.6651, 111.414, 210.96, 413.227" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "50.0934, 55.6591, 64.3684, 77.3895, 99.1228, 139.333, 218.137", \
            "51.5659, 57.1366, 65.8626, 78.8809, 100.602, 140.793, 219.618", \
            "54.5791, 60.1529, 68.8576, 81.9013, 103.592, 143.83, 222.626", \
            "60.3545, 65.9104, 74.6225, 87.678, 109.368, 149.603, 228.414", \
            "69.4436, 75.0088, 83.6926, 96.7676, 118.505, 158.696, 237.508", \
            "82.4119, 87.9696, 96.6692, 109.752, 131.568, 171.674, 250.512", \
            "100.6, 106.144, 114.837, 127.917, 149.716, 189.875, 268.686" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.0693, 26.5302, 36.6776, 55.5151, 92.7108, 169.348, 326.7", \
            "20.1243, 26.4791, 36.6763, 55.5307, 92.9065, 169.374, 326.652", \
            "20.1161, 26.4739, 36.6544, 55.4782, 92.7078, 169.396, 326.678", \
            "20.0914, 26.5461, 36.7563, 55.5481, 93.0001, 169.394, 326.575", \
            "20.0707, 26.5249, 36.7365, 55.4776, 92.9964, 169.358, 326.59", \
            "20.2411, 26.5733, 36.9128, 55.7562, 92.7619, 169.216, 326.593", \
            "20.2759, 26.6049, 36.9561, 55.7815, 92.7848, 169.283, 326.64" \
          );
        }
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "(!D & !SE) | (!SI & SE)";
    }
  }
}
